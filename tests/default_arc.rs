use std::fs;
use std::path::Path;

use shard::characterise::{self, Setup};
use shard::deck;
use shard::kit::{Corner, Flavour};
use shard::logic::{Arc, Function, Sense};
use shard::ngspice;
use shard::tables::CellTables;

const CELL: &str = "A2O1A1Ixp33_ASAP7_75t_R";
const PIN: &str = "C";
const OUTPUT: &str = "Y";
const STATES: usize = 5;
const RUNS: &str = "build/runs";
const JOBS: usize = 2;

/// bound of a delay against a direct transistor-level run
const RELATIVE: f64 = 0.05;
const ABSOLUTE_PS: f64 = 2.0;

const PHRASE: &str = "default arc is faster than its slowest side state";

/// the default arc's cell_fall at the first slew and first load, with that entry's index
#[derive(Debug, PartialEq)]
struct Point {
    slew: f64,
    load: f64,
    fall: f64,
}

/// every side state under which a rise of `pin` flips `output`, found from the truth table
fn flipping_states(function: &Function, pin: &str, output: &str) -> Result<Vec<(Vec<(String, bool)>, Sense)>, String> {
    let bit = function.inputs.iter().position(|name| name == pin).ok_or(format!("{}: no input {pin}", function.cell))?;
    let out = function.outputs.iter().position(|name| name == output).ok_or(format!("{}: no output {output}", function.cell))?;
    let mut states = Vec::new();
    for vector in (0..1usize << function.inputs.len()).filter(|v| v & 1 << bit == 0) {
        let low = function.eval(out, vector);
        let high = function.eval(out, vector | 1 << bit);
        if low == high {
            continue;
        }
        let side = function
            .inputs
            .iter()
            .enumerate()
            .filter(|(k, _)| *k != bit)
            .map(|(k, name)| (name.clone(), vector >> k & 1 == 1))
            .collect();
        states.push((side, if high { Sense::PositiveUnate } else { Sense::NegativeUnate }));
    }
    Ok(states)
}

fn read_tables(path: &Path) -> Result<String, String> {
    if !path.exists() {
        return Err(format!("{} is missing: run `make lib` first", path.display()));
    }
    fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))
}

fn default_fall(text: &str, cell: &str, pin: &str, output: &str) -> Result<Point, String> {
    let tables: CellTables = serde_json::from_str(text).map_err(|error| format!("measured tables of {cell} do not parse: {error}"))?;
    if tables.cell != cell {
        return Err(format!("measured tables are of {}, not {cell}", tables.cell));
    }
    let arc = tables
        .outputs
        .iter()
        .filter(|o| o.name == output)
        .flat_map(|o| &o.timing)
        .find(|arc| arc.related_pin == pin && arc.side.is_none())
        .ok_or(format!("{cell}: no default arc from {pin} to {output}"))?;
    let table = &arc.cell_fall;
    let point = Point {
        slew: *table.index_1.first().ok_or(format!("{cell} {pin}: cell_fall has no slew index"))?,
        load: *table.index_2.first().ok_or(format!("{cell} {pin}: cell_fall has no load index"))?,
        fall: *table.values.first().and_then(|row| row.first()).ok_or(format!("{cell} {pin}: cell_fall has no values"))?,
    };
    if ![point.slew, point.load, point.fall].iter().all(|v| v.is_finite()) {
        return Err(format!("{cell} {pin}: cell_fall entry {point:?} is not a number"));
    }
    Ok(point)
}

/// the table's value against the slowest of the side states' delays (ps)
fn compare(table: f64, states: &[(String, f64)]) -> Result<(), String> {
    if let Some((state, delay)) = states.iter().find(|(_, delay)| !delay.is_finite()) {
        return Err(format!("fall delay at {state} is {delay}, not a number"));
    }
    let (state, slowest) = states
        .iter()
        .max_by(|a, b| a.1.total_cmp(&b.1))
        .ok_or("no side state was run, so the default arc has nothing to be judged against")?;
    if !table.is_finite() {
        return Err(format!("the table's fall delay is {table}, not a number"));
    }
    let bound = (RELATIVE * slowest).max(ABSOLUTE_PS);
    if slowest - table > bound {
        return Err(format!(
            "{PHRASE}: {table:.3} ps in the table against {slowest:.3} ps at {state} (bound {bound:.3} ps)"
        ));
    }
    Ok(())
}

#[test]
fn default_fall_of_c_is_its_slowest_side_state() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let corner = Corner::REFERENCE;
    let path = root.join("build/tables").join(corner.name()).join(format!("{CELL}.json"));
    let point = read_tables(&path)
        .and_then(|text| default_fall(&text, CELL, PIN, OUTPUT))
        .unwrap_or_else(|error| panic!("{error}"));

    // the arc finder is what this test judges, so the states come from the truth table
    let setup = Setup::new(corner.clone(), Flavour::of_cell(CELL).unwrap(), &root.join(RUNS), JOBS).unwrap();
    let prepared = characterise::prepare(&setup, CELL).unwrap_or_else(|error| panic!("{error:#}"));
    let states = flipping_states(&prepared.function, PIN, OUTPUT).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(states.len(), STATES, "{CELL}: {} states flip {OUTPUT} on a rise of {PIN}", states.len());
    if (point.slew, point.load) != (prepared.slews[0], prepared.loads[0]) {
        panic!("{path:?} was written on another grid: slew {} ps, load {} fF", point.slew, point.load);
    }

    // same decks as shard lib, so its cached runs are reused
    let mut jobs = Vec::new();
    let mut windows = Vec::new();
    for (side, sense) in &states {
        let arc = Arc { input: PIN.to_string(), output: OUTPUT.to_string(), side: side.clone(), sense: *sense };
        let (job, window) = characterise::arc_job(&setup, &prepared, &arc, point.slew, point.load).unwrap();
        jobs.push(job);
        windows.push(window);
    }
    let results = ngspice::run_all(&jobs, &setup.runs, JOBS);

    let mut delays = Vec::new();
    for (((side, sense), (job, window)), result) in states.iter().zip(jobs.iter().zip(&windows)).zip(results) {
        let values = result.unwrap_or_else(|error| panic!("{error:#}"));
        // leakage only moves the energies, which are not read here
        let positive = *sense == Sense::PositiveUnate;
        let entry = characterise::entry(&values, &job.name, positive, point.load, corner.vdd, window, 0.0, 0.0)
            .unwrap_or_else(|error| panic!("{error:#}"));
        println!("{CELL} {PIN} side {}: fall {:.3} ps", deck::side_label(side), entry.delay_fall);
        delays.push((deck::side_label(side), entry.delay_fall));
    }
    println!("{CELL} {PIN} default arc: fall {:.3} ps at slew {} ps, load {} fF", point.fall, point.slew, point.load);

    if let Err(message) = compare(point.fall, &delays) {
        panic!("{CELL} {PIN} to {OUTPUT} at slew {} ps, load {} fF: {message}", point.slew, point.load);
    }
}

#[test]
fn truth_table_gives_five_states_with_the_stack() {
    let cell = shard::netlist::load(CELL).unwrap();
    let function = shard::logic::function(&cell).unwrap();
    let states = flipping_states(&function, PIN, OUTPUT).unwrap();
    let labels: Vec<String> = states.iter().map(|(side, _)| deck::side_label(side)).collect();
    assert_eq!(labels, ["A1=1,A2=1,B=0", "A1=0,A2=0,B=1", "A1=1,A2=0,B=1", "A1=0,A2=1,B=1", "A1=1,A2=1,B=1"]);
    assert!(states.iter().all(|(_, sense)| *sense == Sense::NegativeUnate));
    assert!(flipping_states(&function, "D", OUTPUT).is_err());
    assert!(flipping_states(&function, PIN, "Z").is_err());
}

// comparison

fn states(values: &[(&str, f64)]) -> Vec<(String, f64)> {
    values.iter().map(|(state, delay)| (state.to_string(), *delay)).collect()
}

#[test]
fn relative_bound_just_inside_and_just_past() {
    // 5 % of 100 ps is above the 2 ps floor
    let list = states(&[("slow", 100.0)]);
    assert_eq!(compare(95.1, &list), Ok(()));
    let error = compare(94.9, &list).unwrap_err();
    assert!(error.contains(PHRASE) && error.contains("94.900") && error.contains("100.000") && error.contains("slow"), "{error}");
}

#[test]
fn absolute_bound_just_inside_and_just_past() {
    // 5 % of 20 ps is 1 ps, so the 2 ps floor applies
    let list = states(&[("slow", 20.0)]);
    assert_eq!(compare(18.1, &list), Ok(()));
    assert!(compare(17.9, &list).unwrap_err().contains(PHRASE));
}

#[test]
fn slowest_state_is_found_in_either_order() {
    for list in [states(&[("fast", 30.0), ("slow", 50.0)]), states(&[("slow", 50.0), ("fast", 30.0)])] {
        assert_eq!(compare(48.0, &list), Ok(()));
        let error = compare(46.0, &list).unwrap_err();
        assert!(error.contains("at slow") && error.contains("50.000"), "{error}");
    }
}

#[test]
fn slower_table_passes() {
    assert_eq!(compare(60.0, &states(&[("slow", 50.0)])), Ok(()));
}

#[test]
fn no_states_or_a_nan_fails() {
    assert!(compare(10.0, &[]).is_err());
    assert!(compare(10.0, &states(&[("slow", 12.0), ("broken", f64::NAN)])).is_err());
    assert!(compare(10.0, &states(&[("broken", f64::NAN), ("slow", 12.0)])).is_err());
    assert!(compare(f64::NAN, &states(&[("slow", 12.0)])).is_err());
}

// measured tables

fn tables_text(fall: &str) -> String {
    let table = format!("{{\"index_1\": [5.0, 10.0], \"index_2\": [0.36, 0.72], \"values\": [[{fall}, 15.0], [13.0, 16.0]]}}");
    let flat = "{\"index_1\": [5.0], \"index_2\": [0.36], \"values\": [[1.0]]}";
    format!(
        "{{\"cell\": \"{CELL}\", \"area\": 0.1, \"inputs\": [], \"leakage\": [], \"cell_leakage_power\": 1.0,
          \"outputs\": [{{\"name\": \"Y\", \"function\": \"!C\", \"max_capacitance\": 0.72, \"max_transition\": 10.0, \"timing\": [
            {{\"related_pin\": \"C\", \"side\": [[\"B\", true]], \"sense\": \"NegativeUnate\", \"cell_rise\": {flat},
              \"cell_fall\": {flat}, \"rise_transition\": {flat}, \"fall_transition\": {flat}, \"rise_power\": {flat}, \"fall_power\": {flat}}},
            {{\"related_pin\": \"C\", \"side\": null, \"sense\": \"NegativeUnate\", \"cell_rise\": {flat},
              \"cell_fall\": {table}, \"rise_transition\": {flat}, \"fall_transition\": {flat}, \"rise_power\": {flat}, \"fall_power\": {flat}}}
          ]}}]}}"
    )
}

#[test]
fn default_arc_entry_is_read() {
    let point = default_fall(&tables_text("12.5"), CELL, PIN, OUTPUT).unwrap();
    assert_eq!(point, Point { slew: 5.0, load: 0.36, fall: 12.5 });
}

#[test]
fn missing_tables_file_fails() {
    let path = std::env::temp_dir().join(format!("shard-default-arc-{}", std::process::id())).join(format!("{CELL}.json"));
    let error = read_tables(&path).unwrap_err();
    assert!(error.contains("run `make lib` first"), "{error}");
}

#[test]
fn garbled_tables_fail() {
    let whole = tables_text("12.5");
    for text in [
        String::new(),
        whole[..whole.len() / 2].to_string(),
        whole.replace("12.5", "\"12.5\""),
        whole.replace("\"side\": null", "\"side\": [[\"B\", false]]"),
        whole.replace("\"name\": \"Y\"", "\"name\": \"Q\""),
        whole.replace("\"values\": [[12.5, 15.0], [13.0, 16.0]]", "\"values\": []"),
    ] {
        assert!(default_fall(&text, CELL, PIN, OUTPUT).is_err(), "{text}");
    }
    assert!(default_fall(&whole, "NAND2xp5_ASAP7_75t_R", PIN, OUTPUT).is_err());
}
