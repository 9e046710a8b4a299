use std::path::PathBuf;
use std::process::Command;

use cotile::list::parse;
use cotile::Error;

fn input_error(text: &str) -> String {
    match parse(text) {
        Err(Error::Input(m)) | Err(Error::Illegal(m)) => m,
        Ok(cells) => panic!("accepted {} cells", cells.len()),
        Err(other) => panic!("{other:?}"),
    }
}

const ONE_MOS: &str = "kit = \"sky130\"\n[[mos]]\nname = \"n1\"\ntype = \"nfet\"\nw = 1.0\nl = 0.5\nfingers = 1\n";

#[test]
fn a_plain_list_is_read() {
    let cells = parse(ONE_MOS).unwrap();
    assert_eq!(cells.len(), 1);
    assert_eq!(cells[0].name(), "n1");
}

#[test]
fn unknown_kit_is_refused() {
    let m = input_error(&ONE_MOS.replace("sky130", "nokit"));
    assert!(m.contains("nokit"), "{m}");
}

#[test]
fn garbled_lists_are_refused() {
    assert!(input_error("kit = \"sky130\"\n[[mos]\n").len() > 0);
    assert!(input_error(&ONE_MOS.replace("fingers = 1", "fingers = 1\ncolour = 3")).contains("colour"));
    assert!(input_error(&ONE_MOS.replace("nfet", "zfet")).contains("zfet"));
    assert!(input_error(&format!("{ONE_MOS}{}", &ONE_MOS[15..])).contains("twice"));
    assert!(input_error("kit = \"sky130\"\n").contains("no cell"));
    assert!(input_error(&ONE_MOS.replace("\"n1\"", "\"n 1\"")).contains("identifier"));
    let ratio = "kit = \"sky130\"\n[[mirror]]\nname = \"m\"\ntype = \"nfet\"\nw = 2.0\nl = 4.0\nfingers = 2\nratio = \"1-2\"\n";
    assert!(input_error(ratio).contains("A:B"));
    assert!(input_error(&ratio.replace("1-2", "0:2")).contains("zero"));
}

const ONE_PAIR: &str = "kit = \"sky130\"\n[[pair]]\nname = \"pair\"\ntype = \"pfet\"\nw = 5.0\nl = 2.0\nfingers = 1\n";

#[test]
fn a_pair_is_read_and_an_nfet_pair_refused() {
    let cells = parse(ONE_PAIR).unwrap();
    assert_eq!(cells[0].name(), "pair");
    assert!(input_error(&ONE_PAIR.replace("pfet", "nfet")).starts_with("pair: a pair is drawn for pfet only"));
    assert!(input_error(&ONE_PAIR.replace("fingers = 1", "fingers = 0")).contains("pair: illegal size"));
    assert!(input_error(&ONE_PAIR.replace("fingers = 1", "fingers = 1\nratio = \"1:1\"")).contains("ratio"));
}

#[test]
fn resistor_and_gate_tables_are_read() {
    let list = "kit = \"sky130\"\n[[resistor]]\nname = \"r1\"\nw = 0.69\nl = 40.0\n\
                [[gate]]\nname = \"g1\"\nfunction = \"nand2\"\nwn = 1.0\nln = 0.5\nwp = 1.0\nlp = 0.5\n";
    let cells = parse(list).unwrap();
    let names: Vec<&str> = cells.iter().map(|c| c.name()).collect();
    assert_eq!(names, ["r1", "g1"]);
    assert!(input_error(&list.replace("nand2", "nor3")).contains("nor3"));
    assert!(input_error(&list.replace("w = 0.69", "w = 0.7")).starts_with("r1:"));
    assert!(input_error(&list.replace("wp = 1.0", "wp = 1.0\nfingers = 2")).contains("fingers"));
    assert!(input_error(&list.replace("l = 40.0", "l = 0.0")).contains("illegal size"));
}

#[test]
fn an_illegal_cell_names_itself() {
    let m = input_error(&ONE_MOS.replace("w = 1.0", "w = 0.4"));
    assert!(m.starts_with("n1:"), "{m}");
}

#[test]
fn the_command_writes_nothing_for_a_bad_list() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("bad_list");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let list = dir.join("list.toml");
    let good = format!("{ONE_MOS}[[mos]]\nname = \"n2\"\ntype = \"nfet\"\nw = 0.3\nl = 0.5\nfingers = 1\n");
    std::fs::write(&list, good).unwrap();
    let out = dir.join("out");
    let run = Command::new(env!("CARGO_BIN_EXE_cotile")).arg(&list).arg("--out").arg(&out).output().unwrap();
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("n2: illegal size"));
    assert!(!out.exists(), "no view of n1 is written when n2 is illegal");

    let missing = Command::new(env!("CARGO_BIN_EXE_cotile")).arg(dir.join("none.toml")).output().unwrap();
    assert!(!missing.status.success());
}

#[test]
fn the_command_writes_three_views() {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("good_list");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    let list = dir.join("list.toml");
    std::fs::write(&list, ONE_MOS).unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_cotile")).arg(&list).arg("--out").arg(&dir).output().unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    for view in ["gds/n1.gds", "lef/n1.lef", "spice/n1.spice"] {
        assert!(dir.join(view).metadata().unwrap().len() > 0, "{view}");
    }
}

const MIM_AND_STRAP: &str = "kit = \"sky130\"
[[mim]]
name = \"c4\"
unit = 5.0
rows = 2
cols = 2
[[strap]]
name = \"s2\"
layer = \"met2\"
width = 0.5
from = [0.0, 0.0]
to = [10.0, 0.0]
";

#[test]
fn mim_and_strap_tables_are_read() {
    let cells = parse(MIM_AND_STRAP).unwrap();
    let names: Vec<&str> = cells.iter().map(|c| c.name()).collect();
    assert_eq!(names, ["c4", "s2"]);
    assert!(input_error(&MIM_AND_STRAP.replace("cols = 2", "cols = 2\npitch = 6.0")).contains("pitch"));
    assert!(input_error(&MIM_AND_STRAP.replace("\"met2\"", "\"met5\"")).contains("met5"));
    assert!(input_error(&MIM_AND_STRAP.replace("to = [10.0, 0.0]", "to = [10.0]")).len() > 0);
    let m = input_error(&MIM_AND_STRAP.replace("rows = 2", "rows = 9"));
    assert!(m.starts_with("c4: illegal size: rows = 9"), "{m}");
    let m = input_error(&MIM_AND_STRAP.replace("to = [10.0, 0.0]", "to = [10.0, 3.0]"));
    assert!(m.starts_with("s2: illegal size"), "{m}");
}

const ONE_TRIM: &str = "kit = \"sky130\"\n[[trim_array]]\nname = \"trim\"\ntype = \"pfet\"\nw = 1.4\nl = 20.0\nn0 = 46\nunits_per_row = 10\ncascode_w = 4.0\ncascode_l = 1.0\ncascode_fingers = 5\n";

#[test]
fn a_trim_array_is_read() {
    let cells = parse(ONE_TRIM).unwrap();
    assert_eq!(cells.len(), 1);
    assert!(cells[0].spice().contains(".subckt trim VDD PREF D0 D1 D2 D3 D4 SUM PCAS OUT\n"));
}

#[test]
fn bad_trim_arrays_are_refused() {
    let nfet = input_error(&ONE_TRIM.replace("\"pfet\"", "\"nfet\""));
    assert!(nfet.starts_with("trim: ") && nfet.contains("pfet current source"), "{nfet}");
    assert!(input_error(&ONE_TRIM.replace("n0 = 46", "n0 = 46\nbits = 6")).contains("bits"));
    assert!(input_error(&ONE_TRIM.replace("units_per_row = 10\n", "")).contains("units_per_row"));
    let zero = input_error(&ONE_TRIM.replace("n0 = 46", "n0 = 0"));
    assert!(zero.starts_with("trim: illegal size: n0 = 0"), "{zero}");
    assert!(input_error(&ONE_TRIM.replace("n0 = 46", "n0 = 65")).contains("n0 = 65"));
    assert!(input_error(&ONE_TRIM.replace("w = 1.4", "w = 0.4")).contains("W = 0.4"));
    assert!(input_error(&ONE_TRIM.replace("l = 20.0", "l = 0.45")).contains("L = 0.45"));
    assert!(input_error(&ONE_TRIM.replace("l = 20.0", "l = 20.002")).contains("grid"));
    assert!(input_error(&ONE_TRIM.replace("units_per_row = 10", "units_per_row = 2")).contains("too small"));
    let cascode = input_error(&ONE_TRIM.replace("cascode_l = 1.0", "cascode_l = 0.3"));
    assert!(cascode.contains("illegal size: cascode L = 0.3"), "{cascode}");
    assert!(input_error(&ONE_TRIM.replace("cascode_fingers = 5", "cascode_fingers = 0")).contains("cascode 0 fingers"));
}

#[test]
fn a_cell_beyond_the_latch_up_distance_names_itself() {
    let list = "kit = \"sky130\"\n[[mirror]]\nname = \"wide\"\ntype = \"nfet\"\nw = 28.17\nl = 4.0\nfingers = 2\nratio = \"1:8\"\n";
    let m = input_error(list);
    assert!(m.starts_with("wide: illegal size: a point of N-diffusion") && m.contains("LU.2"), "{m}");
    assert!(parse(&list.replace("28.17", "28.165")).is_ok());
}
