use std::path::PathBuf;

use shard::characterise::{self, Setup};
use shard::kit::{Corner, Flavour, Process};
use shard::logic::Sense;
use shard::ngspice;

fn runs(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("shard-measure-{}-{name}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn setup(flavour: Flavour, vdd: f64, temp: f64, name: &str) -> Setup {
    let corner = Corner::new(Process::TT, vdd, temp).unwrap();
    Setup::new(corner, flavour, &runs(name), 2).expect("the kit and its shipped Liberty must be present")
}

// AOI22xp5_SL at 0.90 V, 25 C, 320 ps and 0.36 fF falls before its input reaches half the supply
#[test]
fn negative_delay_is_measured() {
    let setup = setup(Flavour::SL, 0.9, 25.0, "negative");
    let prepared = characterise::prepare(&setup, "AOI22xp5_ASAP7_75t_SL").unwrap();
    let slew = *prepared.slews.last().unwrap();
    let load = prepared.loads[0];
    let mut least = f64::INFINITY;
    for arc in &prepared.arcs {
        let (job, window) = characterise::arc_job(&setup, &prepared, arc, slew, load).unwrap();
        let values = ngspice::run(&job, &setup.runs, &ngspice::version().unwrap()).unwrap();
        let e = characterise::entry(&values, &job.name, arc.sense == Sense::PositiveUnate, load, 0.9, &window, 0.0, 0.0)
            .unwrap();
        least = least.min(e.delay_fall);
    }
    assert!(least < 0.0 && least > -slew / 2.0, "least fall delay {least} ps");
}

// the energy drawn to charge the load is C V^2, so doubling the load must leave the internal
// energy where it was while the supply energy grows by C V^2
#[test]
fn internal_energy_keeps_out_the_load() {
    let setup = setup(Flavour::R, 0.7, 25.0, "energy");
    let prepared = characterise::prepare(&setup, "INVx1_ASAP7_75t_R").unwrap();
    let arc = &prepared.arcs[0];
    let slew = prepared.slews[2];
    let version = ngspice::version().unwrap();
    let mut readings = Vec::new();
    for load in [2.5, 5.0] {
        let (job, window) = characterise::arc_job(&setup, &prepared, arc, slew, load).unwrap();
        let values = ngspice::run(&job, &setup.runs, &version).unwrap();
        let supply = -characterise::supply_charge(&values, "second", &job.name).unwrap() * 0.7 * 1e15;
        let e = characterise::entry(&values, &job.name, false, load, 0.7, &window, 0.0, 0.0).unwrap();
        readings.push((supply, e.energy_rise));
    }
    let load_energy = 2.5 * 0.7 * 0.7;
    let supply_step = readings[1].0 - readings[0].0;
    assert!((supply_step - load_energy).abs() < 0.05 * load_energy, "supply step {supply_step} fJ");
    let internal_step = readings[1].1 - readings[0].1;
    assert!(internal_step.abs() < 0.05 * load_energy, "internal step {internal_step} fJ");
}

// the leakage of a state from its own .op deck against the settled supply current of a
// transient that starts in that state
#[test]
fn leakage_agrees_with_a_transient() {
    let setup = setup(Flavour::R, 0.7, 25.0, "leakage");
    let prepared = characterise::prepare(&setup, "NAND2xp5_ASAP7_75t_R").unwrap();
    let version = ngspice::version().unwrap();
    for arc in &prepared.arcs {
        let (job, _) = characterise::arc_job(&setup, &prepared, arc, prepared.slews[0], prepared.loads[0]).unwrap();
        let transient = -ngspice::run(&job, &setup.runs, &version).unwrap()["supply_start_first"];
        let mut state = arc.side.clone();
        state.push((arc.input.clone(), false));
        let state: Vec<(String, bool)> = prepared
            .function
            .inputs
            .iter()
            .map(|pin| state.iter().find(|(name, _)| name == pin).unwrap().clone())
            .collect();
        let leak = characterise::leakage_job(&setup, &prepared, &state).unwrap();
        let op = ngspice::run(&leak, &setup.runs, &version).unwrap()["supply_current"];
        assert!((op - transient).abs() < 0.02 * op, "{}: .op {op:e} A, transient {transient:e} A", arc.input);
    }
}

// second review of the plan, case 1: the output slew of INVx1_R, at the load that gives about 100 ps
// at 0.70 V, leaves the 320 ps end of the shipped slew axis at 0.35 V, -40 C, and stays on the
// scaled axis of every corner
#[test]
fn low_supply_slew_stays_on_the_scaled_axis() {
    let version = ngspice::version().unwrap();
    let slew = 40.0;
    let load = 11.52;
    let mut slews = Vec::new();
    for (vdd, temp) in [(0.7, 25.0), (0.45, -40.0), (0.35, -40.0)] {
        let setup = setup(Flavour::R, vdd, temp, "axis");
        let prepared = characterise::prepare(&setup, "INVx1_ASAP7_75t_R").unwrap();
        let arc = &prepared.arcs[0];
        let axis_end = *prepared.slews.last().unwrap();
        let (job, window) = characterise::arc_job(&setup, &prepared, arc, slew, load).unwrap();
        let values = ngspice::run(&job, &setup.runs, &version).unwrap();
        let e = characterise::entry(&values, &job.name, false, load, vdd, &window, 0.0, 0.0).unwrap();
        let worst = e.slew_rise.max(e.slew_fall);
        eprintln!("INVx1_R {vdd} V {temp} C slew {slew} ps load {load} fF: rise {:.1} ps fall {:.1} ps, axis ends at {axis_end} ps", e.slew_rise, e.slew_fall);
        assert!(worst < axis_end, "{vdd} V, {temp} C: output slew {worst} ps past the axis end {axis_end} ps");
        slews.push(worst);
    }
    assert!(slews[0] > 80.0 && slews[0] < 130.0, "0.70 V slew {} ps", slews[0]);
    assert!(slews[2] > 320.0, "0.35 V slew {} ps", slews[2]);
}

/// the device sum and the sources' power of every state of OAI211xp5_R at one corner, from the
/// first solution's own run on the floored netlist
fn device_and_source_sums(vdd: f64, temp: f64, name: &str) -> Vec<(String, f64, f64)> {
    let setup = setup(Flavour::R, vdd, temp, name);
    let prepared = characterise::prepare(&setup, "OAI211xp5_ASAP7_75t_R").unwrap();
    let version = ngspice::version().unwrap();
    (0..1usize << prepared.function.inputs.len())
        .map(|vector| {
            let state = characterise::state_of(&prepared.function, vector);
            let job = characterise::leakage_job(&setup, &prepared, &state).unwrap();
            let values = ngspice::run(&job, &setup.runs, &version).unwrap();
            (job.name.clone(), values["leakage_power"], values["source_power"])
        })
        .collect()
}

// Leakage summed over the devices against the power that the sources deliver, in every state of
// OAI211xp5_R at 0.90 V, 125 C, where the sources' branch currents resolve the leakage. The
// device currents are the model's own terminal currents, so a sum that left out a term or read
// a terminal at the wrong node would miss by far more than 1 %.
#[test]
fn device_leakage_agrees_with_the_sources_at_a_warm_corner() {
    for (name, devices, sources) in device_and_source_sums(0.9, 125.0, "device-warm") {
        assert!((devices - sources).abs() < 0.01 * sources, "{name}: devices {devices:e} W, sources {sources:e} W");
    }
}

// A listed miss (signoff/pending, spec:leakage:device-against-branch): at the reference corner the
// sources' branch currents are not resolved at these currents. The kit's model card sets no
// source or drain sheet resistance, so every device carries 1 milliohm in series, and branch
// currents through it come in steps of 1.1e-13 A. The sources deliver 0.2 to 1.8 % more than the
// devices, past 1 % in 4 of the 16 states, worst in A2=1 A1=1 B=0 C=0 (21.22 against 20.85 pW).
// Run it with --ignored.
#[test]
#[ignore = "listed miss: branch currents at the reference corner come in steps of 1.1e-13 A"]
fn device_leakage_agrees_with_the_sources_at_the_reference_corner() {
    let mut misses = Vec::new();
    for (name, devices, sources) in device_and_source_sums(0.7, 25.0, "device-reference") {
        eprintln!("{name}: devices {devices:e} W, sources {sources:e} W");
        if !((devices - sources).abs() < 0.01 * sources) {
            misses.push(name);
        }
    }
    assert!(misses.is_empty(), "past 1 %: {}", misses.join("; "));
}

// The leakage of A2O1A1Ixp33_R with every input high at 0.35 V, -40 C (0.1429 pW on the floored
// netlist, 0.2406 pW on the kit's), which signoff's bench reads as 0.133 pW or 0.250 pW from run to
// run, against the same deck with tightened tolerances. A value off by a factor of 2 or taken from
// the wrong state fails.
#[test]
fn low_supply_leakage_holds_under_tight_tolerances() {
    let setup = setup(Flavour::R, 0.35, -40.0, "tight_leakage");
    let prepared = characterise::prepare(&setup, "A2O1A1Ixp33_ASAP7_75t_R").unwrap();
    let version = ngspice::version().unwrap();
    let high: Vec<(String, bool)> = prepared.function.inputs.iter().map(|pin| (pin.clone(), true)).collect();
    let job = characterise::leakage_job(&setup, &prepared, &high).unwrap();
    let written = ngspice::run(&job, &setup.runs, &version).unwrap()["leakage_power"];

    let tight = ngspice::Job {
        deck: job.deck.replacen(".options klu itl1=2000", ".options klu itl1=2000 reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-17", 1),
        ..job.clone()
    };
    assert_ne!(tight.deck, job.deck, "the tolerances were not tightened");
    let second = ngspice::run(&tight, &setup.runs, &version).unwrap()["leakage_power"];
    assert!((written - second).abs() < 0.01 * second, "{written:e} W against {second:e} W at tight tolerances");
    assert!((second - 0.1431e-12).abs() < 0.02e-12, "{second:e} W");

    let mut low = high.clone();
    low[0].1 = false;
    let other = ngspice::run(&characterise::leakage_job(&setup, &prepared, &low).unwrap(), &setup.runs, &version).unwrap()["leakage_power"];
    assert!((other - written).abs() > 0.1 * written, "{} low: {other:e} W, all high: {written:e} W", low[0].0);
}
