use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: cotile LIST.toml [--out DIR]   write every cell of the list into DIR (default build)
       cotile --names LIST.toml             print the cell names of the list";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let mut list = None;
    let mut out = PathBuf::from("build");
    let mut names_only = false;
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--out" if i + 1 < args.len() => {
                out = PathBuf::from(&args[i + 1]);
                i += 1;
            }
            "--names" => names_only = true,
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

    let cells = match cotile::list::read(&list) {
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
    }
    println!("cotile: wrote {} cells into {}", cells.len(), out.display());
    ExitCode::SUCCESS
}
