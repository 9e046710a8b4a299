use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: cotile LIST.toml [--out DIR]            write every cell of the list into DIR (default build)
       cotile --names LIST.toml                      print the cell names of the list
       cotile --blocks DESIGN.toml [--out DIR]       write the oscillator's block cells drawn to the design file's sizes";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let mut list = None;
    let mut out = PathBuf::from("build");
    let mut names_only = false;
    let mut blocks = false;
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--out" if i + 1 < args.len() => {
                out = PathBuf::from(&args[i + 1]);
                i += 1;
            }
            "--names" => names_only = true,
            "--blocks" => blocks = true,
            "-h" | "--help" => {
                println!("{USAGE}");
                return ExitCode::SUCCESS;
            }
            other if !other.starts_with('-') && list.is_none() => list = Some(PathBuf::from(other)),
            other => {
                eprintln!("cotile: unexpected argument '{other}'\n{USAGE}");
                return ExitCode::from(2);
            }
        }
        i += 1;
    }
    let Some(list) = list else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };

    let read = if blocks {
        cotile::design::Design::read(&list).and_then(|design| cotile::blocks::build(&design))
    } else {
        cotile::list::read(&list)
    };
    let cells = match read {
        Ok(cells) => cells,
        Err(e) => {
            eprintln!("cotile: {e}");
            return ExitCode::FAILURE;
        }
    };
    if names_only {
        for c in &cells {
            println!("{}", c.name());
        }
        return ExitCode::SUCCESS;
    }
    for c in &cells {
        if let Err(e) = c.write_views(&out) {
            eprintln!("cotile: {e}");
            return ExitCode::FAILURE;
        }
        if blocks {
            let (w, h) = c.size();
            let area = w as f64 * h as f64 / 1e6;
            println!("cotile: {} is {} by {} um, {area:.0} um2", c.name(), cotile::geom::um_text(w), cotile::geom::um_text(h));
            let wells = c.wells();
            if !wells.is_empty() {
                let name = |net: Option<cotile::netlist::NetId>| net.map_or("no net", |n| c.circuit.net_name(n));
                let um2 = |nm2: i128| nm2 as f64 / 1e6;
                let mut own: Vec<String> = wells.iter().filter(|(n, _)| name(*n) != "vdd").map(|(n, a)| format!("{} {:.1} um2", name(*n), um2(*a))).collect();
                own.sort();
                let supply: Vec<i128> = wells.iter().filter(|(n, _)| name(*n) == "vdd").map(|(_, a)| *a).collect();
                if !supply.is_empty() {
                    own.push(format!("{} on vdd, {:.1} um2 in all", supply.len(), um2(supply.iter().sum())));
                }
                println!("cotile: {} n-wells: {}", c.name(), own.join(", "));
            }
        }
    }
    println!("cotile: wrote {} cells into {}", cells.len(), out.display());
    ExitCode::SUCCESS
}
