use std::fs;
use std::path::{Path, PathBuf};

use shard::characterise::{self, Setup};
use shard::kit::{Corner, Flavour, Process};
use shard::ngspice;

const CELL: &str = "INVx1_ASAP7_75t_R";
const STATE: &str = "A=0";
const FIXTURE: &str = "tests/cases/leakage_INVx1_R_tt.toml";

/// relative bound on leakage against the committed run; klu itl1=500, klu itl1=2000 and
/// itl1=500 give this deck's device-summed leakage to all seven printed digits
const TOLERANCE: f64 = 0.01;

/// the committed leakage_power (W) of `cell` in `state`, against one just measured
fn compare(fixture: &str, cell: &str, state: &str, measured: Option<f64>) -> Result<(), String> {
    let table: toml::Table = toml::from_str(fixture).map_err(|error| format!("leakage fixture is not TOML: {error}"))?;
    let text = |key: &str| table.get(key).and_then(|value| value.as_str());
    if text("cell") != Some(cell) || text("state") != Some(state) {
        return Err(format!("leakage fixture is not for {cell} at {state}"));
    }
    let committed = table
        .get("leakage_power")
        .and_then(|value| value.as_float())
        .ok_or("leakage fixture has no leakage_power number")?;
    if !(committed.is_finite() && committed > 0.0) {
        return Err(format!("committed leakage_power {committed:e} W is not a positive number"));
    }
    let measured = measured.ok_or_else(|| format!("{cell} at {state}: the run gave no leakage_power"))?;
    let off = (measured - committed) / committed;
    if !(off.abs() <= TOLERANCE) {
        return Err(format!(
            "{cell} at {state}: leakage differs from the committed run, {measured:e} W against {committed:e} W \
             ({:+.3} %, bound {} %)",
            off * 100.0,
            TOLERANCE * 100.0
        ));
    }
    Ok(())
}

#[test]
fn inverter_leakage_matches_the_committed_run() {
    let root: PathBuf = std::env::temp_dir().join(format!("shard-leakage-{}", std::process::id()));
    if root.exists() {
        fs::remove_dir_all(&root).unwrap();
    }
    fs::create_dir_all(&root).unwrap();

    let corner = Corner::new(Process::TT, 0.7, 25.0).unwrap();
    let setup = Setup::new(corner, Flavour::R, &root, 1).unwrap();
    let prepared = characterise::prepare(&setup, CELL).unwrap();
    let mut job = characterise::leakage_job(&setup, &prepared, &[("A".to_string(), false)]).unwrap();
    // a deck off its corner can settle with the output far from its rail, and the rail check
    // would stop the run before its leakage is compared
    job.rails.clear();

    let values = ngspice::run_all(&[job], &root, 1)
        .pop()
        .unwrap()
        .unwrap_or_else(|error| panic!("{error:#}"));
    let fixture = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(FIXTURE))
        .unwrap_or_else(|error| panic!("{FIXTURE}: {error}"));
    if let Err(message) = compare(&fixture, CELL, STATE, values.get("leakage_power").copied()) {
        panic!("{message}");
    }
    fs::remove_dir_all(&root).unwrap();
}

// comparison

fn fixture(value: &str) -> String {
    format!("cell = \"{CELL}\"\nstate = \"{STATE}\"\nleakage_power = {value}\n")
}

#[test]
fn within_the_bound_on_either_side() {
    let text = fixture("2.0e-9");
    for factor in [1.0, 1.0 + 0.99 * TOLERANCE, 1.0 - 0.99 * TOLERANCE] {
        assert_eq!(compare(&text, CELL, STATE, Some(2.0e-9 * factor)), Ok(()));
    }
}

#[test]
fn just_past_the_bound_above_and_below() {
    let text = fixture("2.0e-9");
    for factor in [1.0 + 1.01 * TOLERANCE, 1.0 - 1.01 * TOLERANCE] {
        let error = compare(&text, CELL, STATE, Some(2.0e-9 * factor)).unwrap_err();
        assert!(error.contains("leakage differs from the committed run"), "{error}");
    }
}

#[test]
fn missing_or_unusable_measurement_fails() {
    let text = fixture("2.0e-9");
    assert!(compare(&text, CELL, STATE, None).unwrap_err().contains("no leakage_power"));
    assert!(compare(&text, CELL, STATE, Some(f64::NAN)).is_err());
}

#[test]
fn garbled_fixture_fails() {
    for text in [
        "cell = \"INVx1_ASAP7_75t_R\nleakage_power = 2.0e-9\n".to_string(),
        fixture("\"2.0e-9\""),
        fixture("0.0"),
        format!("cell = \"{CELL}\"\nstate = \"{STATE}\"\n"),
        String::new(),
    ] {
        assert!(compare(&text, CELL, STATE, Some(2.0e-9)).is_err(), "{text}");
    }
}

#[test]
fn fixture_of_another_cell_or_state_fails() {
    let text = fixture("2.0e-9");
    assert!(compare(&text, "NAND2xp5_ASAP7_75t_R", STATE, Some(2.0e-9)).is_err());
    assert!(compare(&text, CELL, "A=1", Some(2.0e-9)).is_err());
}

// the resistance floor reaches the leakage decks and no transient, whose cached runs and
// signoff's own decks keep the kit's values
#[test]
fn only_the_leakage_netlist_is_floored() {
    let root = std::env::temp_dir().join(format!("shard-floor-{}", std::process::id()));
    let corner = Corner::new(Process::TT, 0.7, 25.0).unwrap();
    let setup = Setup::new(corner, Flavour::R, &root, 1).unwrap();
    let prepared = characterise::prepare(&setup, "A2O1A1Ixp33_ASAP7_75t_R").unwrap();
    let least = |netlist: &str| {
        netlist
            .lines()
            .filter(|line| line.starts_with(['r', 'R']))
            .map(|line| line.split_whitespace().nth(3).unwrap().parse::<f64>().unwrap())
            .fold(f64::INFINITY, f64::min)
    };
    let state: Vec<(String, bool)> = prepared.function.inputs.iter().map(|pin| (pin.clone(), true)).collect();
    let first = characterise::leakage_job(&setup, &prepared, &state).unwrap();
    let second = characterise::witness_job(&setup, &prepared, &state).unwrap();
    let (arc, _) = characterise::arc_job(&setup, &prepared, &prepared.arcs[0], prepared.slews[0], prepared.loads[0]).unwrap();
    assert!(least(&arc.netlist) < 1e-4, "the arc deck's netlist lost the kit's 1e-5 ohm resistor");
    assert_eq!(arc.netlist, prepared.netlist);
    for job in [&first, &second] {
        assert_eq!(least(&job.netlist), shard::netlist::RESISTANCE_FLOOR_OHMS, "{}", job.name);
    }
    assert_ne!(first.deck, second.deck);
}
