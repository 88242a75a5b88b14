use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::characterise::{self, Setup};
use crate::deck;
use crate::kit::{Corner, Flavour};
use crate::leakage::{self, Reading};
use crate::measure;
use crate::ngspice::{self, Job};

/// one leakage state at one corner: the kit's netlist as characterised before the floor, and both
/// solutions on the floored netlist
#[derive(Clone, Debug, PartialEq)]
pub struct LeakageRow {
    pub flavour: Flavour,
    pub reading: Reading,
    /// device sum of the first solution on the kit's netlist, in watts
    pub kit_netlist: f64,
    /// the rule's verdict, or why the state failed
    pub verdict: Result<(), String>,
}

impl LeakageRow {
    /// change of the written value from the kit's netlist, as a fraction
    pub fn change(&self) -> f64 {
        (self.reading.first - self.kit_netlist) / self.kit_netlist
    }

    pub fn disagreement(&self) -> f64 {
        (self.reading.second - self.reading.first) / self.reading.first
    }

    /// the disagreement as a multiple of what the rule allows, past 1 where it fails
    pub fn share_of_rule(&self) -> f64 {
        let (first, second) = (self.reading.first, self.reading.second);
        (second - first).abs() / leakage::allowed(first, second)
    }
}

/// Both solutions of every state of the listed cells at every corner, with the first solution on
/// the kit's netlist beside them. Runs that fail are reported in the rows, never filled in.
pub fn leakage_rows(corners: &[Corner], groups: &[(Flavour, Vec<String>)], runs: &std::path::Path, jobs: usize) -> Result<Vec<LeakageRow>> {
    struct Planned {
        flavour: Flavour,
        cell: String,
        state: String,
        corner: String,
        jobs: [Job; 3],
    }
    let mut planned = Vec::new();
    for corner in corners {
        for (flavour, names) in groups {
            let setup = Setup::new(corner.clone(), *flavour, runs, jobs)?;
            for name in names {
                let prepared = characterise::prepare(&setup, name)?;
                for (vector, (first, second)) in characterise::leakage_pairs(&setup, &prepared)?.into_iter().enumerate() {
                    let kit = Job { netlist: prepared.netlist.clone(), name: format!("{}, kit netlist", first.name), ..first.clone() };
                    planned.push(Planned {
                        flavour: *flavour,
                        cell: name.clone(),
                        state: deck::side_label(&characterise::state_of(&prepared.function, vector)),
                        corner: corner.name(),
                        jobs: [first, second, kit],
                    });
                }
            }
        }
    }

    // one pool for the whole study
    let all: Vec<Job> = planned.iter().flat_map(|p| p.jobs.iter().cloned()).collect();
    let mut results = ngspice::run_all(&all, runs, jobs).into_iter();
    let mut rows = Vec::new();
    for plan in planned {
        let outcome: Vec<Result<ngspice::Values>> = results.by_ref().take(3).collect();
        let sums: Vec<Result<f64, String>> = outcome
            .iter()
            .zip(&plan.jobs)
            .map(|(result, job)| match result {
                Ok(values) => leakage::device_sum(values).map_err(|error| format!("{}: {error:#}", job.name)),
                Err(error) => Err(format!("{error:#}")),
            })
            .collect();
        let number = |sum: &Result<f64, String>| *sum.as_ref().unwrap_or(&f64::NAN);
        let verdict = match (&outcome[0], &outcome[1]) {
            (Ok(first), Ok(second)) => leakage::witnessed(first, second).map(|_| ()).map_err(|error| format!("{error:#}")),
            _ => Err(sums.iter().filter_map(|sum| sum.as_ref().err().cloned()).collect::<Vec<_>>().join("; ")),
        };
        rows.push(LeakageRow {
            flavour: plan.flavour,
            reading: Reading { cell: plan.cell, state: plan.state, corner: plan.corner, first: number(&sums[0]), second: number(&sums[1]) },
            kit_netlist: number(&sums[2]),
            verdict,
        });
    }
    Ok(rows)
}

/// median of finite values, None for none
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = values.iter().copied().filter(|v| v.is_finite()).collect();
    if sorted.is_empty() {
        return None;
    }
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 0 { (sorted[middle - 1] + sorted[middle]) / 2.0 } else { sorted[middle] })
}

/// the row of largest magnitude by `figure`, the first of equals
pub fn largest<'a>(rows: &[&'a LeakageRow], figure: impl Fn(&LeakageRow) -> f64) -> Option<&'a LeakageRow> {
    let mut best: Option<&LeakageRow> = None;
    for row in rows {
        let value = figure(row).abs();
        if value.is_finite() && best.is_none_or(|b| value > figure(b).abs()) {
            best = Some(row);
        }
    }
    best
}

/// one line a corner and flavour: states, failures, change from the kit's netlist, disagreement
pub fn leakage_summary(rows: &[LeakageRow]) -> String {
    let mut text = String::from(
        "| corner | flavour | states | failed | median change | worst change | at | worst disagreement | of the rule | at |\n\
         |---|---|---|---|---|---|---|---|---|---|\n",
    );
    let mut keys: Vec<(String, Flavour)> = Vec::new();
    for row in rows {
        let key = (row.reading.corner.clone(), row.flavour);
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    for (corner, flavour) in keys {
        let group: Vec<&LeakageRow> = rows.iter().filter(|r| r.reading.corner == corner && r.flavour == flavour).collect();
        let failed = group.iter().filter(|r| r.verdict.is_err()).count();
        let changes: Vec<f64> = group.iter().map(|r| r.change()).collect();
        let place = |row: Option<&LeakageRow>, figure: &dyn Fn(&LeakageRow) -> f64| match row {
            Some(row) => (format!("{:+.3} %", figure(row) * 100.0), format!("{} {}", row.reading.cell, row.reading.state)),
            None => ("none".to_string(), String::new()),
        };
        let (change, change_at) = place(largest(&group, LeakageRow::change), &LeakageRow::change);
        let worst_gap = largest(&group, LeakageRow::share_of_rule);
        let (gap, gap_at) = place(worst_gap, &LeakageRow::disagreement);
        let share = worst_gap.map_or("none".to_string(), |row| format!("{:.2}", row.share_of_rule()));
        let gap = match worst_gap {
            Some(row) => format!("{gap}, {:.4} pW", (row.reading.second - row.reading.first).abs() * 1e12),
            None => gap,
        };
        let middle = median(&changes).map_or("none".to_string(), |m| format!("{:+.3} %", m * 100.0));
        text.push_str(&format!(
            "| {corner} | {} | {} | {failed} | {middle} | {change} | {change_at} | {gap} | {share} | {gap_at} |\n",
            flavour.name(),
            group.len()
        ));
    }
    text
}

pub fn leakage_csv(rows: &[LeakageRow]) -> String {
    let mut text = String::from("corner,flavour,cell,state,kit_netlist_pw,first_pw,second_pw,change_pct,disagreement_pct,verdict\n");
    for row in rows {
        let r = &row.reading;
        let verdict = match &row.verdict {
            Ok(()) => "agree".to_string(),
            Err(error) => format!("\"{}\"", error.replace('"', "'").lines().map(str::trim).collect::<Vec<_>>().join("; ")),
        };
        text.push_str(&format!(
            "{},{},{},\"{}\",{:.6},{:.6},{:.6},{:.4},{:.4},{verdict}\n",
            r.corner,
            row.flavour.name(),
            r.cell,
            r.state,
            row.kit_netlist * 1e12,
            r.first * 1e12,
            r.second * 1e12,
            row.change() * 100.0,
            row.disagreement() * 100.0
        ));
    }
    text
}

/// The leakage floor of each flavour at each corner from the disagreement of its two solutions, as
/// a block of the floors file. The disagreement grows with the leakage, so one floor over every
/// corner would be set by the hottest and pass any error at the coldest. A state that failed the rule is no measure of the noise of one that meets it,
/// so it is named in the block and left out of the floor. A state whose runs failed has no
/// disagreement at all, and no floor is taken.
pub fn leakage_floor_block(rows: &[LeakageRow], command: &str) -> Result<String> {
    if let Some(row) = rows.iter().find(|r| !(r.reading.first.is_finite() && r.reading.second.is_finite())) {
        bail!("{} {} at {} has no two solutions, so no floor is taken", row.reading.cell, row.reading.state, row.reading.corner);
    }
    let mut corners: Vec<&str> = Vec::new();
    for row in rows {
        if !corners.contains(&row.reading.corner.as_str()) {
            corners.push(&row.reading.corner);
        }
    }
    let mut text = format!(
        "{WITNESS_MARK} {command}`: the largest disagreement of the two leakage solutions of each flavour\n\
         # and corner over every state that met the rule, at {}.\n",
        corners.join(", ")
    );
    for row in rows.iter().filter(|r| r.verdict.is_err()) {
        text.push_str(&format!("# Left out, past the rule: {} {} at {}.\n", row.reading.cell, row.reading.state, row.reading.corner));
    }
    for flavour in [Flavour::R, Flavour::L, Flavour::SL] {
        for corner in &corners {
            let readings: Vec<Reading> = rows
                .iter()
                .filter(|r| r.flavour == flavour && r.reading.corner == *corner && r.verdict.is_ok())
                .map(|r| r.reading.clone())
                .collect();
            if readings.is_empty() {
                continue;
            }
            let floor = leakage::floor(&readings)?;
            text.push_str(&format!(
                "[leakage_witness.{}.{corner}]\nfloor_w = {:e}\ncell = \"{}\"\nstate = \"{}\"\n",
                flavour.name(),
                floor.watts,
                floor.cell,
                floor.state
            ));
        }
    }
    Ok(text)
}

/// first line of the block that `shard study leakage` writes into the floors file
pub const WITNESS_MARK: &str = "# Written by `shard study leakage";

/// first line of the block that `shard study floors` writes
pub const PPA_MARK: &str = "# Written by `shard study floors";

/// the block of `shard study floors`: each flavour's floors at the corner, from its own cells
pub fn ppa_floor_block(command: &str, corner: &str, floors: &[(Flavour, measure::Floors)]) -> String {
    let mut text = format!(
        "{PPA_MARK} {command}`: the largest difference of each PPA figure over the\n\
         # flavour's cells between the transients at `{}` and at `{}`.\n",
        measure::PPA_SOLVER_OPTIONS,
        measure::TIGHT_OPTIONS
    );
    for (flavour, f) in floors {
        let _ = write!(text, "[leakage.{}]\ncorner = \"{corner}\"\nfloor_w = {:e}\ncell = \"{}\"\n", flavour.name(), f.leakage, f.leakage_cell);
    }
    for (flavour, f) in floors {
        let _ = write!(text, "[internal_energy.{}]\ncorner = \"{corner}\"\nfloor_j = {:e}\ncell = \"{}\"\n", flavour.name(), f.internal_energy, f.internal_energy_cell);
    }
    text
}

/// Each flavour's internal-energy floor in fJ, as `shard study floors` wrote it at `corner`. A
/// floor of another corner, a missing or garbled entry, or a floor that is not a positive number
/// is refused.
pub fn energy_floors(text: &str, origin: &str, corner: &str) -> Result<BTreeMap<Flavour, f64>> {
    let table: toml::Table = text.parse().map_err(|error: toml::de::Error| anyhow::anyhow!("{origin}: not a floors file: {}", error.message()))?;
    let Some(toml::Value::Table(energy)) = table.get("internal_energy") else {
        bail!("{origin}: no internal_energy floors; run shard study floors");
    };
    let mut floors = BTreeMap::new();
    for (name, entry) in energy {
        let flavour = Flavour::from_name(name).with_context(|| format!("{origin}: internal_energy.{name}"))?;
        let what = format!("{origin}: internal_energy.{name}");
        let measured_at = entry.get("corner").and_then(toml::Value::as_str).with_context(|| format!("{what} names no corner"))?;
        if measured_at != corner {
            bail!("{what} was measured at {measured_at}, not at {corner}");
        }
        let joules = entry.get("floor_j").and_then(toml::Value::as_float).with_context(|| format!("{what} has no floor_j"))?;
        if !(joules.is_finite() && joules > 0.0) {
            bail!("{what}: floor {joules} J is not a positive number");
        }
        floors.insert(flavour, joules * 1e15);
    }
    if floors.is_empty() {
        bail!("{origin}: internal_energy names no flavour");
    }
    Ok(floors)
}

pub fn load_energy_floors(path: &Path, corner: &str) -> Result<BTreeMap<Flavour, f64>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the floors", path.display()))?;
    energy_floors(&text, &path.display().to_string(), corner)
}

/// The floors file holds one block per study, each from its own first line to the next block.
/// A study replaces its own block and keeps the other as it stands.
pub fn replace_block(existing: &str, mark: &str, block: &str) -> Result<String> {
    let mut blocks: Vec<String> = Vec::new();
    for line in existing.lines() {
        if line.starts_with("# Written by `shard study ") || blocks.is_empty() {
            blocks.push(String::new());
        }
        let last = blocks.last_mut().expect("a block was opened");
        last.push_str(line);
        last.push('\n');
    }
    blocks.retain(|b| !b.trim().is_empty());
    if let Some(stray) = blocks.iter().find(|b| !b.starts_with("# Written by `shard study ")) {
        bail!("the floors file holds lines outside any study's block: {}", stray.lines().next().unwrap_or(""));
    }
    match blocks.iter_mut().find(|b| b.starts_with(mark)) {
        Some(own) => *own = block.to_string(),
        None => blocks.push(block.to_string()),
    }
    let text = blocks.concat();
    if let Err(error) = text.parse::<toml::Table>() {
        bail!("the floors file would not read as TOML: {error}");
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(cell: &str, kit: f64, first: f64, second: f64) -> LeakageRow {
        LeakageRow {
            flavour: Flavour::R,
            reading: Reading { cell: cell.to_string(), state: "A=1".to_string(), corner: "tt".to_string(), first, second },
            kit_netlist: kit,
            verdict: Ok(()),
        }
    }

    #[test]
    fn largest_change_in_either_order() {
        let a = row("X", 1.0, 1.02, 1.02);
        let b = row("Y", 2.0, 1.9, 1.9);
        for rows in [vec![&a, &b], vec![&b, &a]] {
            assert_eq!(largest(&rows, LeakageRow::change).unwrap().reading.cell, "Y");
        }
        let nan = row("Z", f64::NAN, 1.0, 1.0);
        assert_eq!(largest(&[&nan, &a], LeakageRow::change).unwrap().reading.cell, "X");
        assert!(largest(&[&nan], LeakageRow::change).is_none());
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[f64::NAN]), None);
    }

    #[test]
    fn summary_counts_failures_and_names_the_worst() {
        let mut failed = row("Y", 2.0e-12, 2.1e-12, 2.3e-12);
        failed.verdict = Err("the two solutions disagree".to_string());
        let text = leakage_summary(&[row("X", 1.0e-12, 1.01e-12, 1.0e-12), failed]);
        assert!(text.contains("| tt | R | 2 | 1 | +3.000 % | +5.000 % | Y A=1 | +9.524 %, 0.2000 pW | 8.70 | Y A=1 |"), "{text}");
    }

    #[test]
    fn floor_block_leaves_out_a_failed_state_and_refuses_a_missing_one() {
        let mut failed = row("Y", 2.0e-12, 2.1e-12, 2.3e-12);
        failed.verdict = Err("disagree".to_string());
        let text = leakage_floor_block(&[row("X", 1e-12, 1e-12, 1.001e-12), failed], "--cells x").unwrap();
        assert!(text.contains("# Left out, past the rule: Y A=1 at tt.\n"), "{text}");
        let table: toml::Table = text.parse().unwrap();
        assert_eq!(table["leakage_witness"]["R"]["tt"]["cell"].as_str(), Some("X"));
        let mut missing = row("Z", 2.0e-12, 2.0e-12, f64::NAN);
        missing.verdict = Err("run failed".to_string());
        assert!(leakage_floor_block(&[row("X", 1e-12, 1e-12, 1.001e-12), missing], "--cells x").is_err());

        let text = leakage_floor_block(&[row("X", 1e-12, 1e-12, 1.001e-12)], "--cells x").unwrap();
        assert!(text.starts_with(&format!("{WITNESS_MARK} --cells x`")));
        let table: toml::Table = text.parse().unwrap();
        let r = table["leakage_witness"]["R"]["tt"].as_table().unwrap();
        assert!((r["floor_w"].as_float().unwrap() - 1e-15).abs() < 1e-24);
        assert!(table["leakage_witness"].get("L").is_none());
    }

    #[test]
    fn each_study_replaces_its_own_block() {
        let ppa = format!("{PPA_MARK} --cells a`\ncorner = \"tt\"\n[leakage]\nfloor_w = 1e-14\n");
        let witness = format!("{WITNESS_MARK} --cells b`\n[leakage_witness.R]\nfloor_w = 2e-15\n");
        let both = replace_block(&ppa, WITNESS_MARK, &witness).unwrap();
        assert_eq!(both, format!("{ppa}{witness}"));
        let again = format!("{WITNESS_MARK} --cells c`\n[leakage_witness.R]\nfloor_w = 3e-15\n");
        assert_eq!(replace_block(&both, WITNESS_MARK, &again).unwrap(), format!("{ppa}{again}"));
        let new_ppa = format!("{PPA_MARK} --cells d`\ncorner = \"tt\"\n[leakage]\nfloor_w = 5e-14\n");
        assert_eq!(replace_block(&both, PPA_MARK, &new_ppa).unwrap(), format!("{new_ppa}{witness}"));
        assert_eq!(replace_block("", WITNESS_MARK, &witness).unwrap(), witness);
    }

    #[test]
    fn garbled_floors_files_are_refused() {
        let witness = format!("{WITNESS_MARK} --cells b`\n[leakage_witness.R]\nfloor_w = 2e-15\n");
        assert!(replace_block("floor_w = 1\n", WITNESS_MARK, &witness).is_err());
        let clash = format!("{PPA_MARK} x`\n[leakage_witness.R]\nfloor_w = 1e-14\n");
        assert!(replace_block(&clash, WITNESS_MARK, &witness).is_err());
    }

    fn floors(energy: f64, cell: &str) -> measure::Floors {
        measure::Floors { leakage: 4e-14, internal_energy: energy, leakage_cell: cell.into(), internal_energy_cell: cell.into() }
    }

    #[test]
    fn energy_floors_read_back_per_flavour() {
        let block = ppa_floor_block("--cells x --vdd 0.7 --temp 25", "tt", &[(Flavour::R, floors(1.05e-19, "A")), (Flavour::SL, floors(3e-19, "B"))]);
        let witness = format!("{WITNESS_MARK} --cells b`\n[leakage_witness.R.tt]\nfloor_w = 2e-15\n");
        let text = replace_block(&witness, PPA_MARK, &block).unwrap();
        let read = energy_floors(&text, "f", "tt").unwrap();
        assert_eq!(read.len(), 2);
        assert!((read[&Flavour::R] - 1.05e-4).abs() < 1e-12 && (read[&Flavour::SL] - 3e-4).abs() < 1e-12);
        // measured at another corner, or missing
        assert!(energy_floors(&text, "f", "tt_0p50v_0c").is_err());
        assert!(energy_floors(&witness, "f", "tt").is_err());
        assert!(load_energy_floors(Path::new("models/nokit_floors.toml"), "tt").is_err());
    }

    #[test]
    fn garbled_energy_floors_are_refused() {
        let good = "[internal_energy.R]\ncorner = \"tt\"\nfloor_j = 1e-19\n";
        assert!(energy_floors(good, "f", "tt").is_ok());
        for bad in [
            "[internal_energy.R]\ncorner = \"tt\"\nfloor_j = 0.0\n",
            "[internal_energy.R]\ncorner = \"tt\"\nfloor_j = -1e-19\n",
            "[internal_energy.R]\ncorner = \"tt\"\nfloor_j = nan\n",
            "[internal_energy.R]\ncorner = \"tt\"\nfloor_j = \"1e-19\"\n",
            "[internal_energy.R]\nfloor_j = 1e-19\n",
            "[internal_energy.nokit]\ncorner = \"tt\"\nfloor_j = 1e-19\n",
            "[internal_energy]\n",
            "internal_energy = 1e-19\n",
            "[internal_energy.R\ncorner = \"tt\"\n",
        ] {
            assert!(energy_floors(bad, "f", "tt").is_err(), "{bad}");
        }
    }
}
