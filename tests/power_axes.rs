use std::path::Path;

use shard::characterise::{self, Setup};
use shard::kit::{Corner, Flavour};
use shard::tables::CellTables;

const CELL: &str = "INVx1_ASAP7_75t_R";
const RUNS: &str = "build/runs";
const JOBS: usize = 2;

/// the reference-corner tables that make lib wrote for the CI sample
fn written(root: &Path) -> CellTables {
    let path = root.join("build/tables").join(Corner::REFERENCE.name()).join(format!("{CELL}.json"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}; run make lib first", path.display()));
    serde_json::from_str(&text).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

#[test]
fn energy_lies_on_the_power_axes_and_timing_on_its_own() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let setup = Setup::new(Corner::REFERENCE, Flavour::of_cell(CELL).unwrap(), &root.join(RUNS), JOBS).unwrap();
    let prepared = characterise::prepare(&setup, CELL).unwrap_or_else(|error| panic!("{error:#}"));
    assert!(prepared.power_slews.len() > prepared.slews.len(), "{CELL} has no slew that energy added");

    let tables = written(root);
    let arc = &tables.outputs[0].timing[0];
    assert_eq!(arc.cell_fall.index_1, prepared.slews);
    assert_eq!(arc.fall_transition.index_2, prepared.loads);
    assert_eq!(arc.fall_power.index_1, prepared.power_slews);
    assert_eq!(arc.rise_power.index_2, prepared.power_loads);

    // a slew of the energy's alone, run again: the table holds that run's energy of each edge
    let (i, slew) = prepared.power_slews.iter().enumerate().find(|(_, s)| !prepared.slews.contains(s)).map(|(i, s)| (i, *s)).unwrap();
    let j = prepared.power_loads.len() / 2;
    let levels = characterise::first_levels(&setup, &prepared).unwrap();
    let entry = characterise::entries_at(&setup, &prepared, &levels, &[(0, slew, prepared.power_loads[j])]).unwrap().remove(0);
    for (table, run, edge) in [(arc.fall_power.values[i][j], entry.energy_fall, "fall"), (arc.rise_power.values[i][j], entry.energy_rise, "rise")] {
        assert!((table - run).abs() <= 1e-6 * run.abs().max(1e-3), "{edge}_power at {slew} ps: {table} in the table against {run} fJ");
    }
    // the two edges differ there, so a swapped edge would show
    assert!((entry.energy_fall - entry.energy_rise).abs() > 0.01, "rise {} and fall {} fJ", entry.energy_rise, entry.energy_fall);
}
