use std::collections::BTreeSet;
use std::path::Path;

use shard::fit::{Kind, Quantity};
use shard::kit::Flavour;
use shard::shape::Model;
use shard::tables::Table;
use shard::{deck, logic, netlist};

const MODEL: &str = "models/asap7_tt_vt_R.toml";

fn model() -> Model {
    Model::load(Path::new(MODEL), Flavour::R).unwrap()
}

#[test]
fn the_committed_model_holds_every_arc_state_of_the_eleven_cells() {
    let model = model();
    let cells: Vec<String> = std::fs::read_to_string("tests/cases/r_cells.txt").unwrap().lines().map(|l| l.trim().to_string()).filter(|l| !l.is_empty()).collect();
    assert_eq!(model.cell.iter().map(|c| c.name.clone()).collect::<BTreeSet<_>>(), cells.iter().cloned().collect::<BTreeSet<_>>());
    let mut states = 0;
    for cell in &model.cell {
        let function = logic::function(&netlist::load(&cell.name).unwrap()).unwrap();
        let arcs = logic::arcs(&function);
        assert_eq!(cell.arc.len(), arcs.len(), "{}", cell.name);
        for arc in &arcs {
            assert!(cell.arc.iter().any(|a| a.input == arc.input && a.output == arc.output && a.side == deck::side_label(&arc.side)), "{} {}", cell.name, arc.input);
        }
        assert_eq!(cell.leakage.len(), 1 << function.inputs.len(), "{}", cell.name);
        assert_eq!(cell.pin.len(), function.inputs.len(), "{}", cell.name);
        states += arcs.len();
    }
    assert_eq!(states, 47);
}

#[test]
fn every_arc_state_has_its_self_check_entry_and_its_worst_centre() {
    let model = model();
    let centres = shard::grid::Centres::load(Path::new("models/asap7_centres.toml")).unwrap();
    let mut states = 0;
    for cell in &model.cell {
        for arc in &cell.arc {
            let check = arc.check.as_ref().unwrap_or_else(|| panic!("{} {}: no self-check entry", cell.name, arc.input));
            assert!(cell.slews.contains(&check.slew) && cell.loads.contains(&check.load));
            assert!(check.anchor.starts_with("tt_0p"), "{}", check.anchor);
            centres.of(&cell.name, &arc.input, &arc.output, &arc.side).unwrap();
            states += 1;
        }
    }
    assert_eq!(states, 47);
    assert_eq!(centres.state.len(), 47);
}

#[test]
fn leakage_has_its_own_corners_which_hold_every_anchor() {
    let model = model();
    assert_eq!(model.leakage_anchors.len(), 54);
    assert!(model.anchors.iter().all(|a| model.leakage_anchors.contains(a)));
    let temperatures: BTreeSet<i64> = model.leakage_anchors.iter().map(|a| a[1] as i64).collect();
    assert_eq!(temperatures, [-40, -25, -10, 25, 75, 125].into_iter().collect());
    assert!(Model::parse(&std::fs::read_to_string(MODEL).unwrap().replacen("leakage_anchors = [[0.35, -40.0], ", "leakage_anchors = [", 1), "short").is_err());
}

#[test]
fn the_committed_model_is_small_and_names_its_run() {
    let text = std::fs::read_to_string(MODEL).unwrap();
    assert!(text.len() < 1_000_000, "{} bytes", text.len());
    let model = model();
    assert!(model.command.starts_with("shard fit --flavours R"), "{}", model.command);
    assert!(!model.commit.ends_with("-dirty"), "the committed model was fitted on changed sources");
    assert_eq!(model.anchors.len(), 45);
}

#[test]
fn the_committed_model_lists_every_unconfirmed_leakage_corner() {
    // the R states below 0 C that the second solution does not confirm, 50 at the 54 leakage corners
    let model = model();
    let listed: Vec<&String> = model.cell.iter().flat_map(|c| &c.leakage).flat_map(|s| &s.fitted_without).collect();
    assert_eq!(listed.len(), 50);
    assert!(listed.iter().all(|corner| corner.ends_with("_m40c") || corner.ends_with("_m25c") || corner.ends_with("_m10c")), "{listed:?}");
}

#[test]
fn the_model_gives_the_reference_table_back_at_the_reference_corner() {
    let model = model();
    let cell = model.cell("NAND2xp5_ASAP7_75t_R").unwrap();
    let arc = &cell.arc[0];
    // a table whose entries all differ, off the sub-grid in both axes and in its last interval
    let reference = Table {
        index_1: vec![5.0, 10.0, 40.0, 960.0, 1280.0],
        index_2: vec![0.36, 0.72, 8.64, 23.04],
        values: vec![vec![3.1, 4.2, 9.7, 21.3], vec![3.6, 4.9, 10.2, 22.8], vec![7.7, 8.1, 14.6, 27.4], vec![-8.5, -3.2, 40.1, 88.8], vec![-21.0, -11.9, 49.5, 101.6]],
    };
    for quantity in [Quantity::CellRise, Quantity::FallTransition, Quantity::RisePower] {
        let table = model.predict_table(cell, arc, quantity, 0.70, 25.0, 1.0, &reference).unwrap();
        for (row, expected) in table.values.iter().zip(&reference.values) {
            for (got, want) in row.iter().zip(expected) {
                assert!((got - want).abs() < 1e-9, "{}: {got} against {want}", quantity.name());
            }
        }
    }
    let leakage = model.predict_scalar(Kind::Leakage, &cell.leakage[0].power, 17.5, 0.70, 25.0).unwrap();
    assert!((leakage - 17.5).abs() < 1e-12);
}

#[test]
fn a_truncated_or_garbled_committed_model_fails() {
    let text = std::fs::read_to_string(MODEL).unwrap();
    assert!(Model::parse(&text[..text.len() - 200], "truncated").is_err());
    assert!(Model::parse(&text.replacen("delay_shift = ", "delay_shift = -", 1), "garbled").is_err());
    assert!(Model::parse(&text.replacen("[ranks]\ndelay = ", "[ranks]\ndelay = 1", 1), "garbled").is_err());
    assert!(Model::load(Path::new(MODEL), Flavour::SL).is_err(), "an R model read for SL cells");
    assert!(Model::load(Path::new("models/asap7_tt_vt_nokit.toml"), Flavour::R).is_err());
}
