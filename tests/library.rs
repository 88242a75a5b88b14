mod common;

use std::path::Path;
use std::process::Command;

use shard::kit::{Corner, Flavour, Process};
use shard::library::{self, Judged, LeakageReference, Place};
use shard::liberty;
use shard::shape::Model;

const MODEL: &str = "models/asap7_tt_vt_R.toml";

fn model() -> Model {
    Model::load(Path::new(MODEL), Flavour::R).unwrap()
}

#[test]
fn the_flag_is_set_just_outside_each_end_of_both_ranges() {
    let model = model();
    for (vdd, temp) in [(0.3501, 25.0), (0.8999, 25.0), (0.35, 25.0), (0.90, 25.0), (0.5, -39.99), (0.5, 124.99), (0.5, -40.0), (0.5, 125.0)] {
        assert_eq!(library::extrapolation(&model, vdd, temp), None, "{vdd} V, {temp} C");
    }
    for (vdd, temp, what) in [(0.3499, 25.0, "supply"), (0.9001, 25.0, "supply"), (0.5, -40.01, "temperature"), (0.5, 125.01, "temperature")] {
        let reason = library::extrapolation(&model, vdd, temp).unwrap_or_default();
        assert!(reason.starts_with("model extrapolation: the ") && reason.contains(what), "{vdd} V, {temp} C: {reason}");
    }
    let both = library::extrapolation(&model, 0.3, 150.0).unwrap();
    assert!(both.contains("supply 0.3 V") && both.contains("temperature 150 C"), "{both}");
}

#[test]
fn an_extrapolated_corner_says_so_in_the_comment_and_the_conditions() {
    let header = common::kit_header();
    let sizes = [(2usize, 2usize)].into_iter().collect();
    let corner = Corner::new(Process::TT, 0.3, 25.0).unwrap();
    let reason = library::extrapolation(&model(), 0.3, 25.0).unwrap();
    let text = liberty::write_model_header(&header, &corner, Flavour::R, &sizes, MODEL, Some(&reason)).unwrap();
    assert!(text.contains("operating_conditions (PVT_0P3V_25C_MODEL_EXTRAPOLATED)"), "{text}");
    assert!(text.contains("default_operating_conditions : PVT_0P3V_25C_MODEL_EXTRAPOLATED;"), "{text}");
    assert!(text.contains("Model extrapolation: the supply 0.3 V lies outside the anchors' 0.35 to 0.9 V"), "{text}");

    let inside = Corner::new(Process::TT, 0.5, 0.0).unwrap();
    let text = liberty::write_model_header(&header, &inside, Flavour::R, &sizes, MODEL, None).unwrap();
    assert!(text.contains("operating_conditions (PVT_0P5V_0C)") && !text.contains("xtrapolat"), "{text}");
    assert!(text.contains("predicted by the scaling model"), "{text}");
}

#[test]
fn sub_grid_entries_are_held_to_the_fit_share() {
    let ratio = |table: f64, ngspice: f64| Place::SubGrid.ratio(table, ngspice);
    // 3 % of 100 ps, the table above and below ngspice
    assert!(ratio(103.01, 100.0) > 1.0 && ratio(102.99, 100.0) <= 1.0);
    assert!(ratio(96.99, 100.0) > 1.0 && ratio(97.01, 100.0) <= 1.0);
    // 1.20 ps below 40 ps, in both orders of table and ngspice
    assert!(ratio(11.21, 10.0) > 1.0 && ratio(11.19, 10.0) <= 1.0);
    assert!(ratio(10.0, 11.21) > 1.0 && ratio(10.0, 11.19) <= 1.0);
    assert!(ratio(-1.0, 0.21) > 1.0 && ratio(0.21, -0.98) <= 1.0);
}

#[test]
fn centres_are_held_to_the_bound() {
    let ratio = |table: f64, ngspice: f64| Place::Centre.ratio(table, ngspice);
    assert!(ratio(105.01, 100.0) > 1.0 && ratio(104.99, 100.0) <= 1.0);
    assert!(ratio(94.99, 100.0) > 1.0 && ratio(95.01, 100.0) <= 1.0);
    assert!(ratio(12.01, 10.0) > 1.0 && ratio(11.99, 10.0) <= 1.0);
    assert!(ratio(10.0, 12.01) > 1.0 && ratio(10.0, 11.99) <= 1.0);
    // 4 % passes the bound but not the share
    assert!(ratio(104.0, 100.0) <= 1.0 && Place::SubGrid.ratio(104.0, 100.0) > 1.0);
}

fn state(inputs: &[(&str, bool)], value: f64) -> shard::tables::LeakageState {
    shard::tables::LeakageState { inputs: inputs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(), value }
}

#[test]
fn leakage_states_are_held_to_five_percent_or_two_hundredths_of_a_picowatt() {
    let ratio = |table: f64, ngspice: f64| Place::Leakage.ratio(table, ngspice);
    assert!(ratio(105.01, 100.0) > 1.0 && ratio(104.99, 100.0) <= 1.0);
    assert!(ratio(100.0, 105.27) > 1.0 && ratio(100.0, 105.25) <= 1.0);
    // 0.02 pW where 5 % is less
    assert!(ratio(0.221, 0.2) > 1.0 && ratio(0.219, 0.2) <= 1.0);
    assert!(ratio(0.2, 0.221) > 1.0 && ratio(0.2, 0.219) <= 1.0);

    let confirmed = |values: &[f64]| values.iter().map(|v| LeakageReference::Confirmed(*v)).collect::<Vec<_>>();
    let states = [state(&[("A", false)], 8.6029), state(&[("A", true)], 20.0)];
    let judged = library::judge_leakage("INVx1_ASAP7_75t_R", &states, &confirmed(&[6.8343, 20.5])).unwrap();
    assert_eq!(judged.len(), 2);
    assert_eq!(judged[0].label, "INVx1_ASAP7_75t_R A=0");
    let reason = library::verdict(&judged).unwrap().unwrap();
    assert!(
        reason.contains("INVx1_ASAP7_75t_R A=0 leakage_power: 8.6029 pW in the table against 6.8343 pW in ngspice (+25.88 %), 5.18 of 5 % or 0.02 pW"),
        "{reason}"
    );
    // the worst state in either order
    let swapped = library::judge_leakage("INVx1_ASAP7_75t_R", &[states[1].clone(), states[0].clone()], &confirmed(&[20.5, 6.8343])).unwrap();
    assert_eq!(library::worst(&swapped).unwrap().label, "INVx1_ASAP7_75t_R A=0");
    assert_eq!(library::verdict(&library::judge_leakage("INVx1_ASAP7_75t_R", &states[1..], &confirmed(&[20.5])).unwrap()).unwrap(), None);
}

#[test]
fn a_state_whose_solutions_disagree_is_held_to_both_in_either_order() {
    let states = [state(&[("B", true), ("C", true), ("A", true)], 4.53)];
    // within 5 % of 4.49278 and of 4.57776
    for (first, second) in [(4.49278, 4.57776), (4.57776, 4.49278)] {
        let judged = library::judge_leakage("MAJIxp5_ASAP7_75t_R", &states, &[LeakageReference::Disagreeing(first, second)]).unwrap();
        assert_eq!(judged.len(), 2);
        assert!(judged[0].label.ends_with("(first solution)") && judged[1].label.ends_with("(second solution)"));
        assert_eq!(library::verdict(&judged).unwrap(), None);
    }
    // past 5 % of the lower solution only, in either order
    let high = [state(&[("B", true), ("C", true), ("A", true)], 4.72)];
    for (first, second) in [(4.49278, 4.57776), (4.57776, 4.49278)] {
        let judged = library::judge_leakage("MAJIxp5_ASAP7_75t_R", &high, &[LeakageReference::Disagreeing(first, second)]).unwrap();
        let worst = library::worst(&judged).unwrap();
        assert_eq!(worst.ngspice, 4.49278);
        assert!(worst.misses() && judged.iter().filter(|j| j.misses()).count() == 1);
    }
}

#[test]
fn judging_leakage_refuses_a_missing_state_or_a_value_that_is_not_a_leakage() {
    let confirmed = |values: &[f64]| values.iter().map(|v| LeakageReference::Confirmed(*v)).collect::<Vec<_>>();
    let states = [state(&[("A", false)], 8.6), state(&[("A", true)], 20.0)];
    assert!(library::judge_leakage("INVx1_ASAP7_75t_R", &states, &confirmed(&[8.6])).is_err());
    assert!(library::judge_leakage("INVx1_ASAP7_75t_R", &[], &[]).is_err());
    assert!(library::judge_leakage("INVx1_ASAP7_75t_R", &states, &confirmed(&[8.6, f64::NAN])).is_err());
    assert!(library::judge_leakage("INVx1_ASAP7_75t_R", &states, &confirmed(&[8.6, -20.0])).is_err());
    assert!(library::judge_leakage("INVx1_ASAP7_75t_R", &states, &[LeakageReference::Confirmed(8.6), LeakageReference::Disagreeing(20.0, f64::NAN)]).is_err());
    assert!(library::judge_leakage("INVx1_ASAP7_75t_R", &[state(&[("A", false)], 0.0)], &confirmed(&[8.6])).is_err());
}

fn judged(label: &str, place: Place, table: f64, ngspice: f64) -> Judged {
    Judged { label: label.to_string(), table_name: "cell_fall", place, slew: 40.0, load: 2.88, table, ngspice, ratio: place.ratio(table, ngspice) }
}

#[test]
fn the_worst_value_is_found_in_either_order() {
    let small = judged("INVx1_ASAP7_75t_R A to Y", Place::SubGrid, 100.5, 100.0);
    let large = judged("INVx1_ASAP7_75t_R A to Y", Place::Centre, 104.0, 100.0);
    assert_eq!(library::worst(&[small.clone(), large.clone()]).unwrap().place, Place::Centre);
    assert_eq!(library::worst(&[large.clone(), small.clone()]).unwrap().place, Place::Centre);
    assert!(library::worst(&[]).is_none());
}

#[test]
fn a_cell_whose_check_misses_is_left_out_with_its_entry_and_error() {
    let within = judged("INVx1_ASAP7_75t_R A to Y", Place::SubGrid, 102.9, 100.0);
    let past = judged("INVx1_ASAP7_75t_R A to Y", Place::Centre, 105.5, 100.0);
    assert_eq!(library::verdict(&[within.clone()]).unwrap(), None);
    let reason = library::verdict(&[within, past]).unwrap().unwrap();
    assert!(reason.starts_with("self-check misses at 1 of 2 values"), "{reason}");
    assert!(reason.contains("cell_fall at the worst centre 40 ps, 2.88 fF: 105.500 ps in the table against 100.000 ps in ngspice (+5.50 %), 1.10 of 5 % or 2.00 ps"), "{reason}");
    assert!(library::verdict(&[]).is_err());
}

#[test]
fn judging_refuses_a_missing_run_or_a_value_that_is_not_a_number() {
    let point = library::CheckPoint { arc: 0, label: "INVx1_ASAP7_75t_R A to Y".to_string(), place: Place::SubGrid, slew: 40.0, load: 2.88, table: [10.0, 11.0, f64::NAN, 13.0] };
    assert!(library::judge(&[point.clone()], &[]).is_err());
    let entry = shard::characterise::Entry { delay_rise: 10.0, delay_fall: 11.0, slew_rise: 12.0, slew_fall: 13.0, energy_rise: 0.1, energy_fall: 0.1, pin_rise: 0.5, pin_fall: 0.5 };
    assert!(library::judge(&[point.clone()], &[entry.clone()]).is_err());
    let fine = library::CheckPoint { table: [10.0, 11.0, 12.0, 13.5], ..point };
    let judged = library::judge(&[fine], &[entry]).unwrap();
    assert_eq!(judged.len(), 4);
    assert_eq!(judged[3].table_name, "fall_transition");
    assert!(judged[..3].iter().all(|j| j.ratio == 0.0) && (judged[3].ratio - 0.5 / 1.2).abs() < 1e-12);
}

#[test]
fn a_missing_model_file_fails() {
    let error = format!("{:#}", Model::load(Path::new("tests/cases/nokit_model.toml"), Flavour::R).unwrap_err());
    assert!(error.contains("cannot read the scaling model"), "{error}");
    let out = std::env::temp_dir().join(format!("shard_missing_model_{}", std::process::id()));
    let run = Command::new(env!("CARGO_BIN_EXE_shard"))
        .args(["lib", "--vdd", "0.5", "--temp", "0", "--cells", "INVx1_ASAP7_75t_R", "--models"])
        .arg(out.join("no_models"))
        .arg("-o")
        .arg(&out)
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success() && said.contains("asap7_tt_vt_R.toml: cannot read the scaling model"), "{said}");
    assert!(!out.join("tt_0p50v_0c").exists());
}

#[test]
fn the_model_of_another_flavour_is_refused() {
    let error = format!("{:#}", Model::load(Path::new(MODEL), Flavour::L).unwrap_err());
    assert!(error.contains("model of flavour R, read for flavour L"), "{error}");
}

#[test]
fn a_cell_whose_model_misses_its_self_check_is_left_out_with_its_pending_row() {
    // INVx1_R's fall-delay coefficients a fifth larger, which moves its fall delay at 0.50 V, 0 C by
    // about a fifth: the self-check's runs must leave the cell out and write the row signoff needs
    let mut wrong = model();
    let cell = wrong.cell.iter_mut().find(|c| c.name == "INVx1_ASAP7_75t_R").unwrap();
    for value in &mut cell.arc[0].cell_fall {
        *value *= 1.2;
    }
    let root = std::env::temp_dir().join(format!("shard_left_out_{}", std::process::id()));
    std::fs::create_dir_all(root.join("models")).unwrap();
    std::fs::write(root.join("models/asap7_tt_vt_R.toml"), wrong.text().unwrap()).unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_shard"))
        .args(["lib", "--vdd", "0.5", "--temp", "0", "--cells", "INVx1_ASAP7_75t_R", "--jobs", "2", "--models"])
        .arg(root.join("models"))
        .arg("-o")
        .arg(root.join("frag"))
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&run.stderr);
    assert!(run.status.success(), "{said}");
    let corner = root.join("frag/tt_0p50v_0c");
    let row = std::fs::read_to_string(corner.join("INVx1_ASAP7_75t_R.left_out")).unwrap_or_default();
    assert!(row.starts_with("shard:liberty:INVx1_ASAP7_75t_R/tt_0p50v_0c/present  left out of the library from the model: self-check misses"), "{row}\n{said}");
    assert!(row.contains("cell_fall at the"), "{row}");
    assert!(!corner.join("INVx1_ASAP7_75t_R.lib").exists());
    assert!(corner.join("header_R.lib").exists() && corner.join("self_check_R.csv").exists());
    std::fs::remove_dir_all(&root).unwrap();
}
