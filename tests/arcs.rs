use std::collections::{BTreeSet, HashMap};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use shard::kit::{self, Flavour};
use shard::logic::{self, Function, Sense};
use shard::netlist::{self, Cell};

const BASES: [&str; 11] = [
    "AOI22xp5",
    "OAI211xp5",
    "A2O1A1Ixp33",
    "MAJIxp5",
    "XNOR2xp5",
    "BUFx8",
    "BUFx2",
    "BUFx4",
    "BUFx12",
    "INVx1",
    "NAND2xp5",
];
const FLAVOURS: [&str; 3] = ["R", "L", "SL"];

fn kit_netlist(flavour: Flavour) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("$PDK_ROOT must point at the PDKs (these tests do not skip)");
    let path = kit::netlist_path(flavour).unwrap_or_else(|e| panic!("kit netlist missing under {root}: {e:#}"));
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

/// the 33 cells of the set, each loaded once
fn cells() -> &'static Vec<(Cell, Function)> {
    static CELLS: OnceLock<Vec<(Cell, Function)>> = OnceLock::new();
    CELLS.get_or_init(|| {
        let mut all = Vec::new();
        for base in BASES {
            for flavour in FLAVOURS {
                let name = format!("{base}_ASAP7_75t_{flavour}");
                kit_netlist(Flavour::of_cell(&name).unwrap());
                let cell = netlist::load(&name).unwrap_or_else(|e| panic!("{name}: {e:#}"));
                let function = logic::function(&cell).unwrap_or_else(|e| panic!("{name}: {e:#}"));
                all.push((cell, function));
            }
        }
        all
    })
}

fn get(name: &str) -> &'static (Cell, Function) {
    cells().iter().find(|(c, _)| c.name == name).unwrap_or_else(|| panic!("{name} not in the set"))
}

fn base(name: &str) -> &str {
    name.split("_ASAP7_75t_").next().unwrap()
}

/// the hand-written logic of each cell of the set, by input name
fn expected(base: &str, v: &HashMap<&str, bool>) -> bool {
    let x = |n: &str| v[n];
    match base {
        "AOI22xp5" => !(x("A1") && x("A2") || x("B1") && x("B2")),
        "OAI211xp5" => !((x("A1") || x("A2")) && x("B") && x("C")),
        "A2O1A1Ixp33" => !((x("A1") && x("A2") || x("B")) && x("C")),
        "MAJIxp5" => !(x("A") && x("B") || x("A") && x("C") || x("B") && x("C")),
        "XNOR2xp5" => x("A") == x("B"),
        "INVx1" => !x("A"),
        "NAND2xp5" => !(x("A") && x("B")),
        b if b.starts_with("BUFx") => x("A"),
        other => panic!("no expected logic for {other}"),
    }
}

/// sensitising side states per input
fn expected_arcs(base: &str, input: &str) -> usize {
    match (base, input) {
        ("AOI22xp5", _) => 3,
        ("OAI211xp5", "A1" | "A2") => 1,
        ("OAI211xp5", _) => 3,
        ("A2O1A1Ixp33", "A1" | "A2") => 1,
        ("A2O1A1Ixp33", "B") => 3,
        ("A2O1A1Ixp33", "C") => 5,
        ("MAJIxp5" | "XNOR2xp5", _) => 2,
        ("NAND2xp5" | "INVx1", _) => 1,
        (b, _) if b.starts_with("BUFx") => 1,
        other => panic!("no expected arc count for {other:?}"),
    }
}

fn assignment(f: &Function, vector: usize) -> HashMap<&str, bool> {
    f.inputs.iter().enumerate().map(|(k, n)| (n.as_str(), (vector >> k) & 1 == 1)).collect()
}

#[test]
fn all_33_cells_match_their_logic_and_arc_counts() {
    assert_eq!(cells().len(), 33);
    for (cell, f) in cells() {
        let b = base(&cell.name);
        assert_eq!(f.outputs, ["Y"], "{}", cell.name);
        assert_eq!(cell.supplies(), ("VDD".to_string(), "VSS".to_string()), "{}", cell.name);
        for vector in 0..1usize << f.inputs.len() {
            assert_eq!(f.eval(0, vector), expected(b, &assignment(f, vector)), "{} vector {vector}", cell.name);
        }
        let arcs = logic::arcs(f);
        for input in &f.inputs {
            let n = arcs.iter().filter(|a| &a.input == input).count();
            assert_eq!(n, expected_arcs(b, input), "{} input {input}", cell.name);
        }
    }
}

#[test]
fn a2o1a1i_c_has_five_side_states() {
    for flavour in FLAVOURS {
        let (_, f) = get(&format!("A2O1A1Ixp33_ASAP7_75t_{flavour}"));
        assert_eq!(f.inputs, ["A1", "A2", "B", "C"]);
        let arcs = logic::arcs(f);
        let sides: BTreeSet<String> = arcs
            .iter()
            .filter(|a| a.input == "C")
            .map(|a| {
                let names: Vec<&str> = a.side.iter().map(|(n, _)| n.as_str()).collect();
                assert_eq!(names, ["A1", "A2", "B"]);
                assert_eq!(a.sense, Sense::NegativeUnate);
                a.side.iter().map(|(_, v)| if *v { '1' } else { '0' }).collect()
            })
            .collect();
        let want: BTreeSet<String> = ["001", "011", "101", "110", "111"].iter().map(|s| s.to_string()).collect();
        assert_eq!(sides, want);
        assert_eq!(arcs.iter().filter(|a| a.input == "C").count(), 5);
        assert_eq!(logic::default_sense(&arcs, "C", "Y"), Sense::NegativeUnate);
    }
}

#[test]
fn xnor2_is_non_unate_by_default() {
    for flavour in FLAVOURS {
        let (_, f) = get(&format!("XNOR2xp5_ASAP7_75t_{flavour}"));
        let arcs = logic::arcs(f);
        for input in ["A", "B"] {
            let senses: Vec<Sense> = arcs.iter().filter(|a| a.input == input).map(|a| a.sense).collect();
            assert_eq!(senses.len(), 2);
            assert!(senses.contains(&Sense::PositiveUnate) && senses.contains(&Sense::NegativeUnate));
            assert_eq!(logic::default_sense(&arcs, input, "Y"), Sense::NonUnate);
        }
        let side_one = arcs.iter().find(|a| a.input == "A" && a.side == [("B".to_string(), true)]).unwrap();
        assert_eq!(side_one.sense, Sense::PositiveUnate);
    }
}

#[test]
fn bufx8_goes_through_its_inner_stage() {
    let (cell, f) = get("BUFx8_ASAP7_75t_R");
    assert_eq!(f.inputs, ["A"]);
    assert_eq!(f.truth, [[false, true]]);
    let arcs = logic::arcs(f);
    assert_eq!(arcs.len(), 1);
    assert_eq!(arcs[0].sense, Sense::PositiveUnate);
    assert!(arcs[0].side.is_empty());
    // two stages: some transistor gates sit on an internal net, not on A
    let (nets, _) = cell.nets();
    let inner: BTreeSet<usize> = cell.devices.iter().map(|d| nets[&d.gate]).filter(|g| *g != nets["A"]).collect();
    assert_eq!(inner.len(), 1, "one inner stage net drives the output stage");
    assert_eq!(f.liberty_expression(0), "A");
}

#[test]
fn aoi22_keeps_the_sp_port_order() {
    for flavour in FLAVOURS {
        let (cell, f) = get(&format!("AOI22xp5_ASAP7_75t_{flavour}"));
        assert_eq!(cell.ports, ["VSS", "VDD", "A1", "A2", "B2", "B1", "Y"]);
        assert_eq!(f.inputs, ["A1", "A2", "B2", "B1"]);
        assert!(cell.ngspice_text().starts_with(&format!(".subckt {} VSS VDD A1 A2 B2 B1 Y\n", cell.name)));
    }
    let (cell, _) = get("OAI211xp5_ASAP7_75t_R");
    assert_eq!(cell.inputs(), ["A2", "A1", "B", "C"]);
    let (cell, _) = get("MAJIxp5_ASAP7_75t_R");
    assert_eq!(cell.inputs(), ["B", "C", "A"]);
}

#[test]
fn garbled_netlist_fails_with_file_and_line() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/garbled.sp");
    for (cell, line) in [("FEWNODES", 8), ("UNDEFPM", 15), ("BADVALUE", 22), ("PORTCOUNT", 31), ("UNTERM", 35)] {
        let err = format!("{:#}", netlist::read_cell(&path, cell).unwrap_err());
        assert!(err.contains(&format!("tests/cases/garbled.sp:{line}: ")), "{cell}: {err}");
    }
}

#[test]
fn unknown_cells_fail_clearly() {
    kit_netlist(Flavour::R);
    let err = format!("{:#}", netlist::load("NOPEx1_ASAP7_75t_R").unwrap_err());
    assert!(err.contains("asap7sc7p5t_28_R.sp") && err.contains("no .subckt NOPEx1_ASAP7_75t_R"), "{err}");
    let err = format!("{:#}", netlist::load("INVx1_nokit").unwrap_err());
    assert!(err.contains("INVx1_nokit") && err.contains("not an ASAP7 cell name"), "{err}");
    let err = format!("{:#}", logic::arcs_report("NOPEx1_ASAP7_75t_R", false).unwrap_err());
    assert!(err.contains("NOPEx1_ASAP7_75t_R"), "{err}");
    let err = format!("{:#}", netlist::read_cell(Path::new("/nonexistent/cells.sp"), "INVx1_ASAP7_75t_R").unwrap_err());
    assert!(err.contains("/nonexistent/cells.sp"), "{err}");
}

/// the kit's own `.subckt NAME ports` line for a cell
fn kit_ports(cell: &str) -> Vec<String> {
    let path = kit_netlist(Flavour::of_cell(cell).unwrap());
    let text = std::fs::read_to_string(&path).unwrap();
    let head = format!(".subckt {cell} ");
    let line = text.lines().find(|l| l.starts_with(&head)).unwrap_or_else(|| panic!("{cell} not in the kit"));
    line.split_whitespace().skip(2).map(str::to_string).collect()
}

#[test]
fn ngspice_text_is_flat_and_clean() {
    for (cell, _) in cells() {
        let text = cell.ngspice_text();
        let lines: Vec<&str> = text.lines().collect();
        let ports = kit_ports(&cell.name);
        assert_eq!(lines[0], format!(".subckt {} {}", cell.name, ports.join(" ")), "{}", cell.name);
        assert_eq!(*lines.last().unwrap(), ".ends");
        assert!(!text.contains('$') && !text.contains("W=") && !text.contains("w="), "{}", cell.name);
        assert!(!text.contains('%'), "{}", cell.name);
        let mut devices = 0;
        for l in &lines[1..lines.len() - 1] {
            let first = l.split_whitespace().next().unwrap();
            match first.chars().next().unwrap() {
                'N' => {
                    devices += 1;
                    assert!(l.contains(" L=") && l.contains(" nfin="), "{l}");
                }
                'r' | 'c' => {}
                other => panic!("{}: unexpected element '{other}' in {l}", cell.name),
            }
            assert!(!l.starts_with('M') && !l.starts_with('x'), "{l}");
        }
        assert_eq!(devices, cell.devices.len());
        assert!(!cell.resistors.is_empty() && !cell.capacitors.is_empty(), "{}", cell.name);
    }
}

// a tiny Liberty expression evaluator

struct Expr<'a> {
    text: &'a [u8],
    at: usize,
    values: &'a HashMap<&'a str, bool>,
}

impl Expr<'_> {
    fn skip(&mut self) {
        while self.at < self.text.len() && self.text[self.at] == b' ' {
            self.at += 1;
        }
    }
    fn peek(&mut self) -> Option<u8> {
        self.skip();
        self.text.get(self.at).copied()
    }
    fn sum(&mut self) -> bool {
        let mut v = self.product();
        while self.peek() == Some(b'+') {
            self.at += 1;
            v |= self.product();
        }
        v
    }
    fn product(&mut self) -> bool {
        let mut v = self.factor();
        while self.peek() == Some(b'*') {
            self.at += 1;
            v &= self.factor();
        }
        v
    }
    fn factor(&mut self) -> bool {
        match self.peek() {
            Some(b'!') => {
                self.at += 1;
                !self.factor()
            }
            Some(b'(') => {
                self.at += 1;
                let v = self.sum();
                assert_eq!(self.peek(), Some(b')'), "unbalanced");
                self.at += 1;
                v
            }
            _ => {
                let start = self.at;
                while self.at < self.text.len()
                    && (self.text[self.at].is_ascii_alphanumeric() || self.text[self.at] == b'_')
                {
                    self.at += 1;
                }
                let name = std::str::from_utf8(&self.text[start..self.at]).unwrap();
                match name {
                    "1" => true,
                    "0" => false,
                    _ => *self.values.get(name).unwrap_or_else(|| panic!("unknown name '{name}'")),
                }
            }
        }
    }
}

fn evaluate(expr: &str, values: &HashMap<&str, bool>) -> bool {
    let mut e = Expr { text: expr.as_bytes(), at: 0, values };
    let v = e.sum();
    assert_eq!(e.peek(), None, "trailing text in {expr}");
    v
}

#[test]
fn liberty_expressions_reproduce_the_truth_tables() {
    for (cell, f) in cells() {
        let expr = f.liberty_expression(0);
        for vector in 0..1usize << f.inputs.len() {
            assert_eq!(evaluate(&expr, &assignment(f, vector)), f.eval(0, vector), "{}: {expr}", cell.name);
        }
    }
    assert_eq!(get("A2O1A1Ixp33_ASAP7_75t_R").1.liberty_expression(0), "(!A1 * !B) + (!A2 * !B) + !C");
    assert_eq!(get("AOI22xp5_ASAP7_75t_R").1.liberty_expression(0), "!((A1 * A2) + (B2 * B1))");
    assert_eq!(get("INVx1_ASAP7_75t_R").1.liberty_expression(0), "!A");
}

#[test]
fn when_and_sdf_cond_forms() {
    let (_, f) = get("AOI22xp5_ASAP7_75t_R");
    let arcs = logic::arcs(f);
    let a1 = arcs.iter().find(|a| a.input == "A1").unwrap();
    assert_eq!(logic::when(&a1.side), "A2 & !B2 & !B1");
    assert_eq!(logic::sdf_cond(&a1.side), "A2 == 1'b1 && B2 == 1'b0 && B1 == 1'b0");
}

#[test]
fn arcs_report_text_and_json() {
    let text = logic::arcs_report("A2O1A1Ixp33_ASAP7_75t_R", false).unwrap();
    assert!(text.contains("\nY = (!A1 * !B) + (!A2 * !B) + !C\n"), "{text}");
    assert!(text.contains("\nC -> Y  negative_unate  A1=1 A2=1 B=0\n"), "{text}");
    assert_eq!(text.lines().filter(|l| l.contains(" -> ")).count(), 10);
    let json: serde_json::Value =
        serde_json::from_str(&logic::arcs_report("AOI22xp5_ASAP7_75t_R", true).unwrap()).unwrap();
    assert_eq!(json["cell"], "AOI22xp5_ASAP7_75t_R");
    assert_eq!(json["inputs"], serde_json::json!(["A1", "A2", "B2", "B1"]));
    assert_eq!(json["outputs"], serde_json::json!(["Y"]));
    assert_eq!(json["function"]["Y"], "!((A1 * A2) + (B2 * B1))");
    let arcs = json["arcs"].as_array().unwrap();
    assert_eq!(arcs.len(), 12);
    assert_eq!(arcs[0]["input"], "A1");
    assert_eq!(arcs[0]["side"], serde_json::json!({"A2": 1, "B2": 0, "B1": 0}));
    assert_eq!(arcs[0]["sense"], "negative_unate");
}

#[test]
fn ngspice_simulates_the_inverter_copy() {
    let osdi = kit::osdi_path().expect("the kit's bsimcmg.osdi");
    let model = kit::model_path(kit::Process::TT).expect("the kit's TT model card");
    let (cell, _) = get("INVx1_ASAP7_75t_R");
    let dir = std::env::temp_dir().join(format!("shard_arcs_inv_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join(".spiceinit"), format!("set num_threads=1\nosdi {}\n", osdi.display())).unwrap();
    std::fs::write(dir.join("inv.sp"), cell.ngspice_text()).unwrap();
    let deck = format!(
        "* INVx1 check\n.include {}\n.include inv.sp\nvdd VDD 0 0.7\nvss VSS 0 0\nva A 0 0\n\
         xdut VSS VDD A Y INVx1_ASAP7_75t_R\n.dc va 0 0.7 0.7\n.print dc v(y)\n.end\n",
        model.display()
    );
    std::fs::write(dir.join("deck.sp"), deck).unwrap();
    let out = std::process::Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&dir)
        .output()
        .expect("ngspice must be installed");
    let stdout = String::from_utf8_lossy(&out.stdout);
    let rows: Vec<(f64, f64)> = stdout
        .lines()
        .filter_map(|l| {
            let f: Vec<&str> = l.split_whitespace().collect();
            if f.len() == 3 && f[0].parse::<usize>().is_ok() {
                Some((f[1].parse().ok()?, f[2].parse().ok()?))
            } else {
                None
            }
        })
        .collect();
    std::fs::remove_dir_all(&dir).ok();
    assert_eq!(rows.len(), 2, "ngspice output:\n{stdout}\n{}", String::from_utf8_lossy(&out.stderr));
    assert!(rows[0].0.abs() < 1e-9 && rows[0].1 > 0.65, "A=0 gives Y={}", rows[0].1);
    assert!((rows[1].0 - 0.7).abs() < 1e-9 && rows[1].1 < 0.05, "A=0.7 gives Y={}", rows[1].1);
}

// .nodeset levels: the output and every net of its group follow the function, and the inner
// net of a buffer sits opposite to its output
#[test]
fn node_levels_follow_the_function() {
    let nand = netlist::load("NAND2xp5_ASAP7_75t_R").unwrap();
    let state = |a: bool, b: bool| vec![("A".to_string(), a), ("B".to_string(), b)];
    for (a, b, y) in [(false, false, true), (true, false, true), (false, true, true), (true, true, false)] {
        let levels = logic::node_levels(&nand, &state(a, b)).unwrap();
        let output = levels.iter().find(|(net, _)| net == "Y").unwrap_or_else(|| panic!("A={a} B={b}: Y has no level"));
        assert_eq!(output.1, y, "A={a} B={b}");
        assert!(levels.iter().all(|(net, _)| net != "A" && net != "B" && net != "VDD" && net != "VSS"));
    }
    assert!(logic::node_levels(&nand, &[("A".to_string(), true)]).is_err(), "B has no level");

    let buffer = netlist::load("BUFx2_ASAP7_75t_R").unwrap();
    for a in [false, true] {
        let levels = logic::node_levels(&buffer, &[("A".to_string(), a)]).unwrap();
        let y = levels.iter().find(|(net, _)| net == "Y").unwrap().1;
        assert_eq!(y, a);
        assert!(levels.iter().any(|(_, level)| *level != a), "A={a}: no inner net opposite the output");
    }
}

#[test]
fn single_and_multi_stage_outputs() {
    for (cell, single) in [
        ("INVx1_ASAP7_75t_R", true),
        ("NAND2xp5_ASAP7_75t_L", true),
        ("AOI22xp5_ASAP7_75t_SL", true),
        ("BUFx2_ASAP7_75t_R", false),
        ("BUFx12_ASAP7_75t_SL", false),
        ("XNOR2xp5_ASAP7_75t_R", false),
    ] {
        let netlist = netlist::load(cell).unwrap();
        assert_eq!(logic::single_stage(&netlist, "Y").unwrap(), single, "{cell}");
    }
    let inverter = netlist::load("INVx1_ASAP7_75t_R").unwrap();
    assert!(logic::single_stage(&inverter, "nokit").is_err());
}

fn depth(cell: &str, state: &[(&str, bool)], output: &str) -> usize {
    let cell = netlist::load(cell).unwrap();
    let state: Vec<(String, bool)> = state.iter().map(|(pin, level)| (pin.to_string(), *level)).collect();
    logic::stack_depth(&cell, &state, output).unwrap()
}

#[test]
fn stack_depth_of_the_conducting_path() {
    // NAND2: two NMOS in series pull down, one PMOS pulls up
    assert_eq!(depth("NAND2xp5_ASAP7_75t_R", &[("A", true), ("B", true)], "Y"), 2);
    assert_eq!(depth("NAND2xp5_ASAP7_75t_R", &[("A", false), ("B", true)], "Y"), 1);
    // A2O1A1Ixp33 with A1=1 A2=1 B=0 falls through its three-device stack, and with B=1 through two
    assert_eq!(depth("A2O1A1Ixp33_ASAP7_75t_R", &[("A1", true), ("A2", true), ("B", false), ("C", true)], "Y"), 3);
    assert_eq!(depth("A2O1A1Ixp33_ASAP7_75t_R", &[("A1", false), ("A2", true), ("B", true), ("C", true)], "Y"), 2);
    // a buffer's output stage holds its output alone, in either direction
    assert_eq!(depth("BUFx2_ASAP7_75t_R", &[("A", true)], "Y"), 1);
    assert_eq!(depth("BUFx2_ASAP7_75t_R", &[("A", false)], "Y"), 1);
    assert_eq!(depth("MAJIxp5_ASAP7_75t_R", &[("A", true), ("B", true), ("C", false)], "Y"), 2);
}

#[test]
fn stack_depth_needs_every_input() {
    let cell = netlist::load("NAND2xp5_ASAP7_75t_R").unwrap();
    assert!(logic::stack_depth(&cell, &[("A".to_string(), true)], "Y").is_err());
    assert!(logic::stack_depth(&cell, &[("A".to_string(), true), ("B".to_string(), true)], "nokit").is_err());
}
