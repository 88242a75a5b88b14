use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};

use crate::deck::{self, ArcPoint, Solution, Thresholds, Window};
use crate::grid::{self, Grid};
use crate::kit::{self, Corner, Flavour};
use crate::leakage;
use crate::lef;
use crate::logic::{self, Arc, Function, Sense};
use crate::netlist::{self, Cell};
use crate::ngspice::{self, Job, Rail, Values};
use crate::shipped::{self, Header};
use crate::tables::{CellTables, InputPin, LeakageState, OutputPin, Table, TimingArc};

/// everything a characterisation run needs that does not change per cell
pub struct Setup {
    pub corner: Corner,
    pub header: Header,
    pub thresholds: Thresholds,
    pub model: PathBuf,
    pub osdi: PathBuf,
    pub runs: PathBuf,
    pub jobs: usize,
    /// solver options of the transients (None: the chosen setting)
    pub options: Option<String>,
    pub grid: Grid,
    /// slew factor of the flavour at the corner
    pub k: f64,
}

impl Setup {
    /// a setup on the committed grid
    pub fn new(corner: Corner, flavour: Flavour, runs: &Path, jobs: usize) -> Result<Setup> {
        let grid = Grid::load(Path::new(grid::DEFAULT_PATH))?;
        let k = grid.k_at(flavour, &corner)?;
        Setup::with_grid(corner, flavour, runs, jobs, grid, k)
    }

    /// a setup whose slew factor is given, for the studies that measure it
    pub fn with_grid(corner: Corner, flavour: Flavour, runs: &Path, jobs: usize, grid: Grid, k: f64) -> Result<Setup> {
        let header = shipped::shipped_header(flavour)?;
        let thresholds = thresholds(&header);
        Ok(Setup {
            grid,
            k,
            model: kit::model_path(corner.process)?,
            osdi: kit::osdi_path()?,
            corner,
            header,
            thresholds,
            runs: runs.to_path_buf(),
            jobs,
            options: None,
        })
    }
}

pub fn thresholds(header: &Header) -> Thresholds {
    Thresholds {
        input_rise: header.input_threshold_pct_rise / 100.0,
        input_fall: header.input_threshold_pct_fall / 100.0,
        output_rise: header.output_threshold_pct_rise / 100.0,
        output_fall: header.output_threshold_pct_fall / 100.0,
        slew_lower_rise: header.slew_lower_threshold_pct_rise / 100.0,
        slew_upper_rise: header.slew_upper_threshold_pct_rise / 100.0,
        slew_lower_fall: header.slew_lower_threshold_pct_fall / 100.0,
        slew_upper_fall: header.slew_upper_threshold_pct_fall / 100.0,
        slew_derate: header.slew_derate_from_library,
    }
}

/// a cell read and analysed, ready for decks
pub struct Prepared {
    pub cell: Cell,
    /// the ngspice copy written into every transient's run folder, with the kit's resistances
    pub netlist: String,
    /// the same with the resistance floor, for the leakage `.op`
    pub leakage_netlist: String,
    pub function: Function,
    pub arcs: Vec<Arc>,
    /// slew breakpoints at the corner
    pub slews: Vec<f64>,
    /// the same in reference terms, before k
    pub reference_slews: Vec<f64>,
    /// switch-level net levels of every input vector, for `.nodeset`
    pub levels: Vec<Vec<(String, bool)>>,
    /// outputs driven by a single stage
    pub single_stage: Vec<(String, bool)>,
    pub loads: Vec<f64>,
    /// breakpoints of the internal-energy tables, which hold the timing ones: at the corner,
    /// in reference terms, and loads
    pub power_slews: Vec<f64>,
    pub power_reference_slews: Vec<f64>,
    pub power_loads: Vec<f64>,
    pub area: f64,
}

impl Prepared {
    /// positions of the timing breakpoints on the power axes, slews and loads
    pub fn timing_positions(&self) -> Result<(Vec<usize>, Vec<usize>)> {
        let find = |power: &[f64], timing: &[f64], what: &str| -> Result<Vec<usize>> {
            timing
                .iter()
                .map(|t| power.iter().position(|p| p == t).with_context(|| format!("{}: the power {what} axis lacks {t}", self.cell.name)))
                .collect()
        };
        Ok((find(&self.power_reference_slews, &self.reference_slews, "slew")?, find(&self.power_loads, &self.loads, "load")?))
    }
}

pub fn prepare(setup: &Setup, name: &str) -> Result<Prepared> {
    let cell = netlist::load(name)?;
    let function = logic::function(&cell)?;
    let arcs = logic::arcs(&function);
    let (reference, loads) = setup.grid.reference_axes(name)?;
    let slews = grid::scale(reference, setup.k);
    let reference_slews = reference.to_vec();
    let loads = loads.to_vec();
    let (power_reference, power_loads) = setup.grid.power_reference_axes(name)?;
    let power_slews = grid::scale(power_reference, setup.k);
    let power_reference_slews = power_reference.to_vec();
    let power_loads = power_loads.to_vec();
    let area = lef::area(name)?;
    let netlist = cell.ngspice_text();
    let leakage_netlist = cell.with_resistance_floor(netlist::RESISTANCE_FLOOR_OHMS).ngspice_text();
    let levels = (0..1usize << function.inputs.len())
        .map(|vector| logic::node_levels(&cell, &state_of(&function, vector)))
        .collect::<Result<Vec<_>>>()?;
    let single_stage = function
        .outputs
        .iter()
        .map(|output| Ok((output.clone(), logic::single_stage(&cell, output)?)))
        .collect::<Result<Vec<_>>>()?;
    Ok(Prepared { cell, netlist, leakage_netlist, function, arcs, slews, reference_slews, levels, single_stage, loads, power_slews, power_reference_slews, power_loads, area })
}

/// measured values of one arc state at one table entry, in ps, fJ and fF
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Entry {
    pub delay_rise: f64,
    pub delay_fall: f64,
    pub slew_rise: f64,
    pub slew_fall: f64,
    pub energy_rise: f64,
    pub energy_fall: f64,
    pub pin_rise: f64,
    pub pin_fall: f64,
}

const ARC_MEASURES: [&str; 20] = [
    "delay_first",
    "delay_second",
    "slew_first",
    "slew_second",
    "supply_q_start_first",
    "supply_q_end_first",
    "supply_q_start_second",
    "supply_q_end_second",
    "pin_charge_first",
    "pin_charge_second",
    "supply_start_first",
    "supply_start_second",
    "pin_start_first",
    "pin_end_first",
    "pin_start_second",
    "pin_end_second",
    "out_start_first",
    "out_end_first",
    "out_start_second",
    "out_end_second",
];

/// the output must sit this close to its .op level where each run starts and where its window ends
pub const SETTLE_FRACTION: f64 = 0.005;

pub fn arc_job(setup: &Setup, prepared: &Prepared, arc: &Arc, slew: f64, load: f64) -> Result<(Job, Window)> {
    arc_job_refined(setup, prepared, arc, slew, load, 0)
}

/// the same run with its time-step rule halved `refine` times
pub fn arc_job_refined(setup: &Setup, prepared: &Prepared, arc: &Arc, slew: f64, load: f64, refine: u32) -> Result<(Job, Window)> {
    let low = with_pin(&prepared.function, &arc.side, &arc.input, false);
    let high = with_pin(&prepared.function, &arc.side, &arc.input, true);
    let low_levels = prepared.levels.get(low).context("input state out of range")?;
    let high_levels = prepared.levels.get(high).context("input state out of range")?;
    let nodeset = deck::arc_nodeset(low_levels, high_levels, &prepared.cell.ports, setup.corner.vdd);
    let point = ArcPoint {
        cell: &prepared.cell.name,
        ports: &prepared.cell.ports,
        pin: &arc.input,
        output: &arc.output,
        side: &arc.side,
        positive: arc.sense == Sense::PositiveUnate,
        slew_ps: slew,
        load_ff: load,
        load_scale_ff: prepared.loads[0],
        k: setup.k,
        nodeset: &nodeset,
        single_stage: prepared.single_stage.iter().any(|(output, single)| output == &arc.output && *single),
        limit_scale: deck::limit_scale(&prepared.cell.name)?,
        refine,
        corner: &setup.corner,
        thresholds: &setup.thresholds,
        model: &setup.model,
        options: setup.options.as_deref(),
    };
    let (deck, window) = deck::arc_deck(&point)?;
    let vdd = setup.corner.vdd;
    let out_initial = if point.positive { 0.0 } else { vdd };
    let rail = |measure: &str, expected: f64| Rail { measure: measure.to_string(), expected, swing: vdd };
    let rails = vec![
        rail("pin_start_first", 0.0),
        rail("pin_end_first", vdd),
        rail("pin_start_second", vdd),
        rail("pin_end_second", 0.0),
        rail("out_start_first", out_initial),
        rail("out_end_first", vdd - out_initial),
        rail("out_start_second", vdd - out_initial),
        rail("out_end_second", out_initial),
    ];
    let measures: Vec<String> = ARC_MEASURES.iter().map(|m| m.to_string()).collect();
    let name = format!(
        "{} {} side {} slew {} load {} at {}",
        prepared.cell.name,
        arc.input,
        deck::side_label(&arc.side),
        kit::format_number(slew),
        kit::format_number(load),
        setup.corner.name()
    );
    let job = Job {
        name,
        deck,
        netlist: prepared.netlist.clone(),
        model: setup.model.clone(),
        osdi: setup.osdi.clone(),
        measures,
        rails,
    };
    Ok((job, window))
}

pub fn value(values: &Values, name: &str, job: &str) -> Result<f64> {
    values.get(name).copied().with_context(|| format!("{job}: measure {name} missing"))
}

/// farads of the deck's supply integrator, whose node reads one volt a picocoulomb
pub const SUPPLY_INTEGRATOR_F: f64 = 1e-12;

/// charge (C) through the supply source over the window of run `run` ("first" or "second"),
/// as the deck's integrator holds it; negative where the supply delivers
pub fn supply_charge(values: &Values, run: &str, job: &str) -> Result<f64> {
    let start = value(values, &format!("supply_q_start_{run}"), job)?;
    let end = value(values, &format!("supply_q_end_{run}"), job)?;
    Ok((end - start) * SUPPLY_INTEGRATOR_F)
}

/// The output where each run starts and where its window ends against its level in the `.op`
/// of the same input state, so each run starts from that operating point and its edge is
/// complete. The rail is not the reference, because a leaky cell at low supply and high
/// temperature holds its output off the rail (OAI211xp5_SL at 0.35 V, 125 C sits 2.0 mV above
/// ground, 0.57 % of the supply). `low_op` and `high_op` are the output levels with the
/// switching pin low and high.
pub fn settled(values: &Values, job: &str, vdd: f64, low_op: f64, high_op: f64) -> Result<()> {
    let checks = [
        ("out_start_first", low_op, "where its run starts"),
        ("out_end_first", high_op, "where its edge window ends"),
        ("out_start_second", high_op, "where its run starts"),
        ("out_end_second", low_op, "where its edge window ends"),
    ];
    for (name, expected, place) in checks {
        let level = value(values, name, job)?;
        if !((level - expected).abs() <= SETTLE_FRACTION * vdd) {
            bail!(
                "{job}: {name} at {level:.5} V {place}, not settled within {:.1} % of the supply of its .op level {expected:.5} V",
                SETTLE_FRACTION * 100.0
            );
        }
    }
    Ok(())
}

/// turns one arc run into table entries; `leak_low` and `leak_high` are the supply leakage (W)
/// of the states with the switching pin low and high
pub fn entry(
    values: &Values,
    job: &str,
    positive: bool,
    load_ff: f64,
    vdd: f64,
    window: &Window,
    leak_low: f64,
    leak_high: f64,
) -> Result<Entry> {
    let get = |name: &str| value(values, name, job);

    let seconds = 1e-12;
    let load_energy = load_ff * 1e-15 * vdd * vdd;
    // Energy from the supply over each window, less leakage: the mean of the two states over
    // the ramp, then the state that the run ends in.
    let mean = 0.5 * (leak_low + leak_high);
    let leak_first = (mean * window.ramp + leak_high * (window.first_span() - window.ramp)) * seconds;
    let leak_second = (mean * window.fall_ramp + leak_low * (window.second_span() - window.fall_ramp)) * seconds;
    let mut energy_first = -supply_charge(values, "first", job)? * vdd - leak_first;
    let mut energy_second = -supply_charge(values, "second", job)? * vdd - leak_second;
    if positive {
        energy_first -= load_energy;
    } else {
        energy_second -= load_energy;
    }

    let delay_first = get("delay_first")? / seconds;
    let delay_second = get("delay_second")? / seconds;
    let slew_first = get("slew_first")? / seconds;
    let slew_second = get("slew_second")? / seconds;
    let pin_rise = -get("pin_charge_first")? / vdd * 1e15;
    let pin_fall = get("pin_charge_second")? / vdd * 1e15;
    for (name, slew) in [("slew_first", slew_first), ("slew_second", slew_second)] {
        if slew <= 0.0 {
            bail!("{job}: {name} is {slew} ps, an output edge must take time");
        }
    }
    let fj = 1e15;
    let entry = if positive {
        Entry {
            delay_rise: delay_first,
            delay_fall: delay_second,
            slew_rise: slew_first,
            slew_fall: slew_second,
            energy_rise: energy_first * fj,
            energy_fall: energy_second * fj,
            pin_rise,
            pin_fall,
        }
    } else {
        Entry {
            delay_rise: delay_second,
            delay_fall: delay_first,
            slew_rise: slew_second,
            slew_fall: slew_first,
            energy_rise: energy_second * fj,
            energy_fall: energy_first * fj,
            pin_rise,
            pin_fall,
        }
    };
    Ok(entry)
}

/// the leakage `.op` of one input state, solved as the value written
pub fn leakage_job(setup: &Setup, prepared: &Prepared, inputs: &[(String, bool)]) -> Result<Job> {
    leakage_job_from(setup, prepared, inputs, Solution::First)
}

/// the same state solved again by ngspice's own solver
pub fn witness_job(setup: &Setup, prepared: &Prepared, inputs: &[(String, bool)]) -> Result<Job> {
    leakage_job_from(setup, prepared, inputs, Solution::Second)
}

fn leakage_job_from(setup: &Setup, prepared: &Prepared, inputs: &[(String, bool)], solution: Solution) -> Result<Job> {
    let cell = &prepared.cell;
    let outputs = &prepared.function.outputs;
    let vector = vector_of(&prepared.function, inputs);
    let levels = prepared.levels.get(vector).context("input state out of range")?;
    let deck = deck::leakage_deck(
        &cell.name,
        &cell.ports,
        &cell.devices,
        inputs,
        outputs,
        levels,
        &setup.corner,
        &setup.model,
        solution,
        setup.options.as_deref(),
    )?;
    let vdd = setup.corner.vdd;
    let rails = outputs
        .iter()
        .enumerate()
        .map(|(index, pin)| Rail {
            measure: format!("out_{}", pin.to_ascii_lowercase()),
            expected: if prepared.function.eval(index, vector) { vdd } else { 0.0 },
            swing: vdd,
        })
        .collect::<Vec<_>>();
    let mut measures = vec!["supply_current".to_string(), "source_power".to_string(), "leakage_power".to_string()];
    measures.extend(rails.iter().map(|r| r.measure.clone()));
    let name = match solution {
        Solution::First => format!("{} leakage {} at {}", cell.name, deck::side_label(inputs), setup.corner.name()),
        Solution::Second => format!("{} leakage {} at {}, second solution", cell.name, deck::side_label(inputs), setup.corner.name()),
    };
    Ok(Job {
        name,
        deck,
        netlist: prepared.leakage_netlist.clone(),
        model: setup.model.clone(),
        osdi: setup.osdi.clone(),
        measures,
        rails,
    })
}

/// one leakage job per input state, in vector order
pub fn leakage_jobs(setup: &Setup, prepared: &Prepared) -> Result<Vec<Job>> {
    let function = &prepared.function;
    (0..1usize << function.inputs.len())
        .map(|vector| leakage_job(setup, prepared, &state_of(function, vector)))
        .collect()
}

/// both solutions of every input state, in vector order
pub fn leakage_pairs(setup: &Setup, prepared: &Prepared) -> Result<Vec<(Job, Job)>> {
    let function = &prepared.function;
    (0..1usize << function.inputs.len())
        .map(|vector| {
            let state = state_of(function, vector);
            Ok((leakage_job(setup, prepared, &state)?, witness_job(setup, prepared, &state)?))
        })
        .collect()
}

/// one leakage state: the first solution's results, and its device sum once the second
/// solution confirms it, else why not, with both decks
pub struct LeakageReading {
    pub values: Values,
    pub witnessed: std::result::Result<f64, String>,
    /// the second solution's device sum, where it ran and read one
    pub second: Option<f64>,
}

/// Runs both solutions of every state. A failed first solution stops the command like any
/// failed run, and a state whose second solution fails or disagrees is read without a value.
pub fn leakage_readings(setup: &Setup, prepared: &Prepared) -> Result<Vec<LeakageReading>> {
    let pairs = leakage_pairs(setup, prepared)?;
    let jobs: Vec<Job> = pairs.iter().flat_map(|(first, second)| [first.clone(), second.clone()]).collect();
    let mut results = ngspice::run_all(&jobs, &setup.runs, setup.jobs).into_iter();
    let (mut firsts, mut seconds) = (Vec::new(), Vec::new());
    while let (Some(first), Some(second)) = (results.next(), results.next()) {
        firsts.push(first);
        seconds.push(second);
    }
    let first_jobs: Vec<Job> = pairs.iter().map(|(first, _)| first.clone()).collect();
    let firsts = collect(firsts, &first_jobs)?;

    let mut version = None;
    let mut readings = Vec::new();
    for (vector, ((values, second), (first, witness))) in firsts.into_iter().zip(seconds).zip(&pairs).enumerate() {
        let second_sum = second.as_ref().ok().and_then(|second_values| leakage::device_sum(second_values).ok());
        let witnessed = match second.and_then(|second_values| leakage::witnessed(&values, &second_values)) {
            Ok(watts) => Ok(watts),
            Err(error) => {
                let version = match &version {
                    Some(version) => version,
                    None => version.insert(ngspice::version()?),
                };
                Err(format!(
                    "{}: {error:#} ({} and {})",
                    deck::side_label(&state_of(&prepared.function, vector)),
                    ngspice::deck_path(first, &setup.runs, version)?.display(),
                    ngspice::deck_path(witness, &setup.runs, version)?.display()
                ))
            }
        };
        readings.push(LeakageReading { values, witnessed, second: second_sum });
    }
    Ok(readings)
}

/// Every state's first-solution results and confirmed device sum. Every unconfirmed state of
/// the cell is given with its decks in one `leakage::Unwitnessed`.
pub fn leakage_values(setup: &Setup, prepared: &Prepared) -> Result<Vec<(Values, f64)>> {
    let mut values = Vec::new();
    let mut states = Vec::new();
    for reading in leakage_readings(setup, prepared)? {
        match reading.witnessed {
            Ok(watts) => values.push((reading.values, watts)),
            Err(state) => states.push(state),
        }
    }
    if states.is_empty() {
        return Ok(values);
    }
    Err(leakage::Unwitnessed { cell: prepared.cell.name.clone(), corner: setup.corner.name(), states }.into())
}

pub fn vector_of(function: &Function, inputs: &[(String, bool)]) -> usize {
    function
        .inputs
        .iter()
        .enumerate()
        .filter(|(_, pin)| inputs.iter().any(|(name, level)| name == *pin && *level))
        .map(|(bit, _)| 1usize << bit)
        .sum()
}

pub fn state_of(function: &Function, vector: usize) -> Vec<(String, bool)> {
    function
        .inputs
        .iter()
        .enumerate()
        .map(|(bit, pin)| (pin.clone(), vector >> bit & 1 == 1))
        .collect()
}

/// the state of every input when `pin` sits at `level` under a side state
fn with_pin(function: &Function, side: &[(String, bool)], pin: &str, level: bool) -> usize {
    let mut state = side.to_vec();
    state.push((pin.to_string(), level));
    vector_of(function, &state)
}

fn grid<F: Fn(&Entry) -> f64>(slews: &[f64], loads: &[f64], entries: &[Vec<Entry>], pick: F) -> Table {
    Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values: entries.iter().map(|row| row.iter().map(&pick).collect()).collect(),
    }
}

/// the arc states of `pin` to `output` with their entries, in arc order, as one default arc takes them
pub fn pin_states<'a>(arcs: &'a [Arc], entries: &'a [Vec<Vec<Entry>>], pin: &str, output: &str) -> Vec<(&'a Arc, &'a Vec<Vec<Entry>>)> {
    arcs.iter().zip(entries).filter(|(arc, _)| arc.input == pin && arc.output == output).collect()
}

/// Per table entry, each table on its own takes the largest value over the side states. A slew
/// taken from the state with the larger delay jumps where two states' delays cross, and bilinear
/// lookup between such entries misses by up to 131 % (XNOR2xp5_R input B at 0.35 V, -40 C).
pub fn default_arc(related_pin: &str, sense: Sense, states: &[(&Arc, &Vec<Vec<Entry>>)], slews: &[f64], loads: &[f64]) -> Result<TimingArc> {
    for (arc, entries) in states {
        if entries.len() != slews.len() || entries.iter().any(|row| row.len() != loads.len()) {
            bail!("pin {related_pin}, side {}: table is not {} by {}", deck::side_label(&arc.side), slews.len(), loads.len());
        }
    }
    let tables: Vec<TimingArc> = states.iter().map(|(arc, entries)| state_arc(arc, entries, slews, loads)).collect();
    envelope(related_pin, sense, &tables.iter().collect::<Vec<_>>())
}

/// the default arc of a pin from its states' tables, each table the largest over the states
pub fn envelope(related_pin: &str, sense: Sense, states: &[&TimingArc]) -> Result<TimingArc> {
    let first = states.first().with_context(|| format!("pin {related_pin} has no sensitising side state"))?;
    let largest = |pick: fn(&TimingArc) -> &Table| -> Result<Table> {
        let base = pick(first);
        let (rows, columns) = (base.index_1.len(), base.index_2.len());
        for state in states {
            let table = pick(state);
            if table.index_1 != base.index_1 || table.index_2 != base.index_2 || table.values.len() != rows || table.values.iter().any(|row| row.len() != columns) {
                bail!("pin {related_pin}: the side states' tables are not on one {rows} by {columns} grid");
            }
        }
        let values = (0..rows)
            .map(|i| (0..columns).map(|j| states.iter().map(|state| pick(state).values[i][j]).fold(f64::NEG_INFINITY, f64::max)).collect())
            .collect();
        Ok(Table { index_1: base.index_1.clone(), index_2: base.index_2.clone(), values })
    };
    Ok(TimingArc {
        related_pin: related_pin.to_string(),
        side: None,
        sense,
        cell_rise: largest(|t| &t.cell_rise)?,
        cell_fall: largest(|t| &t.cell_fall)?,
        rise_transition: largest(|t| &t.rise_transition)?,
        fall_transition: largest(|t| &t.fall_transition)?,
        rise_power: largest(|t| &t.rise_power)?,
        fall_power: largest(|t| &t.fall_power)?,
    })
}

/// one arc state's tables from its runs on the power grid: timing on the timing breakpoints
/// (`rows`, `cols` on the power axes), internal energy on every breakpoint
pub fn state_tables(prepared: &Prepared, arc: &Arc, entries: &[Vec<Entry>], rows: &[usize], cols: &[usize]) -> TimingArc {
    let timing: Vec<Vec<Entry>> = rows.iter().map(|&i| cols.iter().map(|&j| entries[i][j].clone()).collect()).collect();
    let on_timing = state_arc(arc, &timing, &prepared.slews, &prepared.loads);
    let on_power = state_arc(arc, entries, &prepared.power_slews, &prepared.power_loads);
    TimingArc { rise_power: on_power.rise_power, fall_power: on_power.fall_power, ..on_timing }
}

pub fn state_arc(arc: &Arc, entries: &[Vec<Entry>], slews: &[f64], loads: &[f64]) -> TimingArc {
    TimingArc {
        related_pin: arc.input.clone(),
        side: Some(arc.side.clone()),
        sense: arc.sense,
        cell_rise: grid(slews, loads, entries, |e| e.delay_rise),
        cell_fall: grid(slews, loads, entries, |e| e.delay_fall),
        rise_transition: grid(slews, loads, entries, |e| e.slew_rise),
        fall_transition: grid(slews, loads, entries, |e| e.slew_fall),
        rise_power: grid(slews, loads, entries, |e| e.energy_rise),
        fall_power: grid(slews, loads, entries, |e| e.energy_fall),
    }
}

/// reference slew at which pin capacitance is read, the shipped axis's third point
pub const CAPACITANCE_SLEW_PS: f64 = 20.0;

/// slew and load entry at which pin capacitance is read: the reference slew nearest to 20 ps,
/// so inserted breakpoints do not move it, and the smallest load
pub fn capacitance_entry(reference_slews: &[f64]) -> (usize, usize) {
    let distance = |slew: &f64| (slew - CAPACITANCE_SLEW_PS).abs();
    let nearest = (0..reference_slews.len())
        .min_by(|&a, &b| distance(&reference_slews[a]).total_cmp(&distance(&reference_slews[b])))
        .unwrap_or(0);
    (nearest, 0)
}

/// pin capacitance per edge: the largest over the pin's side states
pub fn largest_charge(readings: &[&Entry]) -> Option<(f64, f64)> {
    let rise = readings.iter().map(|e| e.pin_rise).reduce(f64::max)?;
    let fall = readings.iter().map(|e| e.pin_fall).reduce(f64::max)?;
    Some((rise, fall))
}

/// pin capacitance of every input from the entries of its arc states at one row and column
pub fn input_pins(prepared: &Prepared, state_entries: &[Vec<Vec<Entry>>], row: usize, column: usize) -> Result<Vec<InputPin>> {
    let mut inputs = Vec::new();
    for pin in &prepared.function.inputs {
        let readings: Vec<&Entry> = prepared
            .arcs
            .iter()
            .zip(state_entries)
            .filter(|(arc, _)| &arc.input == pin)
            .map(|(_, entries)| &entries[row][column])
            .collect();
        let Some((rise, fall)) = largest_charge(&readings) else {
            bail!("{}: input {pin} flips no output, so it has no arc to read its capacitance", prepared.cell.name);
        };
        inputs.push(InputPin { name: pin.clone(), rise_capacitance: rise, fall_capacitance: fall });
    }
    Ok(inputs)
}

/// characterises one cell at the setup's corner: leakage first, then every arc state on the grid
pub fn characterise(setup: &Setup, prepared: &Prepared) -> Result<CellTables> {
    let function = &prepared.function;
    if function.inputs.len() > 12 {
        bail!("{}: {} inputs, too many for every input state", prepared.cell.name, function.inputs.len());
    }

    // leakage of every input state, solved twice
    let readings = leakage_values(setup, prepared)?;
    let first: Vec<&Values> = readings.iter().map(|(values, _)| values).collect();
    let levels = state_levels(setup, prepared, &first)?;
    let leak_watts: Vec<f64> = readings.iter().map(|(_, watts)| *watts).collect();

    // every arc state on the power grid, which holds the timing grid
    let state_entries = entries_on(setup, prepared, &levels, &prepared.power_slews, &prepared.power_loads)?;

    // timing groups and pin capacitance
    let (rows, cols) = prepared.timing_positions()?;
    let (cap_i, cap_j) = capacitance_entry(&prepared.reference_slews);
    let inputs = input_pins(prepared, &state_entries, rows[cap_i], cols[cap_j])?;
    let states: Vec<TimingArc> = prepared.arcs.iter().zip(&state_entries).map(|(arc, entries)| state_tables(prepared, arc, entries, &rows, &cols)).collect();
    let outputs = output_pins(prepared, &states)?;

    let leakage: Vec<LeakageState> = leak_watts
        .iter()
        .enumerate()
        .map(|(v, watts)| LeakageState { inputs: state_of(function, v), value: watts * 1e12 })
        .collect();
    let cell_leakage_power = leakage.iter().map(|s| s.value).sum::<f64>() / leakage.len() as f64;
    Ok(CellTables {
        cell: prepared.cell.name.clone(),
        area: prepared.area,
        inputs,
        outputs,
        leakage,
        cell_leakage_power,
    })
}

/// Every output's timing groups from the tables of the arc states, in the order of
/// `prepared.arcs`: per input pin the default arc, then each side state with its `when`.
pub fn output_pins(prepared: &Prepared, states: &[TimingArc]) -> Result<Vec<OutputPin>> {
    let function = &prepared.function;
    ensure!(states.len() == prepared.arcs.len(), "{}: {} state tables for {} arc states", prepared.cell.name, states.len(), prepared.arcs.len());
    let first = states.first().with_context(|| format!("{}: no arc state", prepared.cell.name))?;
    let max_capacitance = *first.cell_rise.index_2.last().context("empty load index")?;
    let max_transition = *first.cell_rise.index_1.last().context("empty slew index")?;
    let mut outputs = Vec::new();
    for (index, output) in function.outputs.iter().enumerate() {
        let mut timing = Vec::new();
        for pin in &function.inputs {
            let pin_states: Vec<(&Arc, &TimingArc)> = prepared.arcs.iter().zip(states).filter(|(arc, _)| &arc.input == pin && &arc.output == output).collect();
            if pin_states.is_empty() {
                continue;
            }
            let sense = logic::default_sense(&prepared.arcs, pin, output);
            timing.push(envelope(pin, sense, &pin_states.iter().map(|(_, table)| *table).collect::<Vec<_>>())?);
            // a single-input cell has no side state to name in a `when`
            for (_, table) in pin_states.iter().filter(|(arc, _)| !arc.side.is_empty()) {
                timing.push((*table).clone());
            }
        }
        outputs.push(OutputPin { name: output.clone(), function: function.liberty_expression(index), max_capacitance, max_transition, timing });
    }
    Ok(outputs)
}

/// supply leakage (W) and output levels of every input state, from its first solution
pub struct StateLevels {
    pub supply_watts: Vec<f64>,
    pub outputs: Vec<Vec<f64>>,
}

pub fn state_levels(setup: &Setup, prepared: &Prepared, first: &[&Values]) -> Result<StateLevels> {
    let function = &prepared.function;
    let mut supply_watts = Vec::new();
    let mut outputs = Vec::new();
    for (vector, values) in first.iter().enumerate() {
        let name = format!("{} leakage {}", prepared.cell.name, deck::side_label(&state_of(function, vector)));
        let levels: Vec<f64> = function
            .outputs
            .iter()
            .map(|pin| value(values, &format!("out_{}", pin.to_ascii_lowercase()), &name))
            .collect::<Result<_>>()?;
        outputs.push(levels);
        supply_watts.push(value(values, "supply_current", &name)? * setup.corner.vdd);
    }
    Ok(StateLevels { supply_watts, outputs })
}

/// levels and supply leakage of every input state from its first solution alone, for runs
/// whose leakage comes from elsewhere
pub fn first_levels(setup: &Setup, prepared: &Prepared) -> Result<StateLevels> {
    let jobs = leakage_jobs(setup, prepared)?;
    let values = collect(ngspice::run_all(&jobs, &setup.runs, setup.jobs), &jobs)?;
    state_levels(setup, prepared, &values.iter().collect::<Vec<_>>())
}

/// every arc state at the given slew and load positions of the cell's grid, arc by arc, slews outer
pub fn entry_jobs(setup: &Setup, prepared: &Prepared, slews: &[usize], loads: &[usize]) -> Result<Vec<(Job, Window)>> {
    let mut jobs = Vec::new();
    for arc in &prepared.arcs {
        for &i in slews {
            for &j in loads {
                jobs.push(arc_job(setup, prepared, arc, prepared.slews[i], prepared.loads[j])?);
            }
        }
    }
    Ok(jobs)
}

/// runs every arc state at the given positions and reads its entries, rows by slew
pub fn arc_entries(setup: &Setup, prepared: &Prepared, levels: &StateLevels, slews: &[usize], loads: &[usize]) -> Result<Vec<Vec<Vec<Entry>>>> {
    let slews: Vec<f64> = slews.iter().map(|&i| prepared.slews[i]).collect();
    let loads: Vec<f64> = loads.iter().map(|&j| prepared.loads[j]).collect();
    entries_on(setup, prepared, levels, &slews, &loads)
}

/// every arc state at every slew and load given, entries arc by arc, rows by slew
pub fn entries_on(setup: &Setup, prepared: &Prepared, levels: &StateLevels, slews: &[f64], loads: &[f64]) -> Result<Vec<Vec<Vec<Entry>>>> {
    let mut points = Vec::new();
    for a in 0..prepared.arcs.len() {
        for &slew in slews {
            for &load in loads {
                points.push((a, slew, load));
            }
        }
    }
    let mut read = entries_at(setup, prepared, levels, &points)?.into_iter();
    let mut state_entries = Vec::new();
    for _ in &prepared.arcs {
        let mut rows = Vec::new();
        for _ in slews {
            rows.push(read.by_ref().take(loads.len()).collect::<Vec<_>>());
        }
        state_entries.push(rows);
    }
    Ok(state_entries)
}

/// runs arc states at any slew and load, each point an arc index with its slew (ps) and load (fF)
pub fn entries_at(setup: &Setup, prepared: &Prepared, levels: &StateLevels, points: &[(usize, f64, f64)]) -> Result<Vec<Entry>> {
    let vdd = setup.corner.vdd;
    let mut jobs = Vec::new();
    let mut windows = Vec::new();
    for &(a, slew, load) in points {
        let arc = prepared.arcs.get(a).with_context(|| format!("{}: no arc state {a}", prepared.cell.name))?;
        let (job, window) = arc_job(setup, prepared, arc, slew, load)?;
        jobs.push(job);
        windows.push(window);
    }
    let values = collect(ngspice::run_all(&jobs, &setup.runs, setup.jobs), &jobs)?;

    let mut entries = Vec::new();
    for (k, &(a, _, load)) in points.iter().enumerate() {
        let arc = prepared.arcs.get(a).with_context(|| format!("{}: no arc state {a}", prepared.cell.name))?;
        entries.push(state_entry(prepared, levels, arc, &values[k], &jobs[k].name, &windows[k], load, vdd)?);
    }
    Ok(entries)
}

/// one run of an arc state read as the library reads it: settled levels, leakage of its two states out
#[allow(clippy::too_many_arguments)]
pub fn state_entry(prepared: &Prepared, levels: &StateLevels, arc: &Arc, values: &Values, job: &str, window: &Window, load: f64, vdd: f64) -> Result<Entry> {
    let function = &prepared.function;
    let low = with_pin(function, &arc.side, &arc.input, false);
    let high = with_pin(function, &arc.side, &arc.input, true);
    let (leak_low, leak_high) = match (levels.supply_watts.get(low), levels.supply_watts.get(high)) {
        (Some(low), Some(high)) => (*low, *high),
        _ => bail!("{job}: no leakage of input state {low} or {high}"),
    };
    let output = function.outputs.iter().position(|o| o == &arc.output).context("arc output is not an output")?;
    let (level_low, level_high) = (levels.outputs[low][output], levels.outputs[high][output]);
    settled(values, job, vdd, level_low, level_high)?;
    entry(values, job, arc.sense == Sense::PositiveUnate, load, vdd, window, leak_low, leak_high)
}

/// every entry that the library runs, those of the power grid, slews by loads
pub fn grid_entries(prepared: &Prepared) -> Vec<(f64, f64)> {
    prepared.power_slews.iter().flat_map(|&slew| prepared.power_loads.iter().map(move |&load| (slew, load))).collect()
}

/// every arc state at every entry that the library runs, arc by arc, slews outer
pub fn grid_jobs(setup: &Setup, prepared: &Prepared) -> Result<Vec<(Job, Window)>> {
    let mut jobs = Vec::new();
    for arc in &prepared.arcs {
        for (slew, load) in grid_entries(prepared) {
            jobs.push(arc_job(setup, prepared, arc, slew, load)?);
        }
    }
    Ok(jobs)
}

/// every failed run is reported, none is filled in
fn collect(results: Vec<Result<Values>>, jobs: &[Job]) -> Result<Vec<Values>> {
    let mut failures = Vec::new();
    let mut values = Vec::new();
    for (result, job) in results.into_iter().zip(jobs) {
        match result {
            Ok(v) => values.push(v),
            Err(error) => failures.push(format!("{}: {error:#}", job.name)),
        }
    }
    if !failures.is_empty() {
        let shown = failures.iter().take(5).cloned().collect::<Vec<_>>().join("\n");
        bail!("{} of {} runs failed:\n{shown}", failures.len(), jobs.len());
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn window() -> Window {
        Window { t_edge: 20.0, ramp: 25.0, fall_ramp: 25.0, t_stop_first: 1020.0, t_stop_second: 1020.0, t_max: 1.0, pieces: 16 }
    }

    /// a run whose output sits at `out_high` with the input high and at `out_low` with it low
    fn values(out_high: f64, out_low: f64) -> Values {
        let mut v = Values::new();
        for (name, value) in [
            ("delay_first", 10e-12),
            ("delay_second", 12e-12),
            ("slew_first", 20e-12),
            ("slew_second", 22e-12),
            // the integrator's node over each window, 1 V a pC: 0.1 fC drawn back, then 2 fC
            ("supply_q_start_first", 0.002),
            ("supply_q_end_first", 0.0021),
            ("supply_q_start_second", 0.003),
            ("supply_q_end_second", 0.001),
            ("pin_charge_first", -0.35e-15),
            ("pin_charge_second", 0.42e-15),
            ("out_start_first", out_low),
            ("out_end_first", out_high),
            ("out_start_second", out_high),
            ("out_end_second", out_low),
        ] {
            v.insert(name.to_string(), value);
        }
        v
    }

    #[test]
    fn entry_by_hand_for_a_negative_arc() {
        // input rises, output falls, then the output rises and charges 1 fF
        let e = entry(&values(0.0, 0.7), "test", false, 1.0, 0.7, &window(), 0.0, 0.0).unwrap();
        assert!((e.delay_fall - 10.0).abs() < 1e-9 && (e.delay_rise - 12.0).abs() < 1e-9);
        assert!((e.slew_fall - 20.0).abs() < 1e-9 && (e.slew_rise - 22.0).abs() < 1e-9);
        // 2 fC from 0.7 V is 1.4 fJ, of which C V^2 = 0.49 fJ went to the load
        assert!((e.energy_rise - 0.91).abs() < 1e-9, "{}", e.energy_rise);
        assert!((e.energy_fall + 0.07).abs() < 1e-9, "{}", e.energy_fall);
        assert!((e.pin_rise - 0.5).abs() < 1e-9 && (e.pin_fall - 0.6).abs() < 1e-9);
    }

    #[test]
    fn entry_for_a_positive_arc_keeps_edges() {
        let e = entry(&values(0.7, 0.0), "test", true, 1.0, 0.7, &window(), 0.0, 0.0).unwrap();
        assert!((e.delay_rise - 10.0).abs() < 1e-9 && (e.delay_fall - 12.0).abs() < 1e-9);
        assert!((e.energy_rise - (-0.07 - 0.49)).abs() < 1e-9);
        assert!((e.energy_fall - 1.4).abs() < 1e-9);
    }

    #[test]
    fn entry_removes_leakage_over_each_window() {
        // ramps of 25 ps in windows of 1000 ps; 1 nW over 1 ns is 0.001 fJ
        for (low, high) in [(0.5e-9, 1.5e-9), (1.5e-9, 0.5e-9)] {
            let e = entry(&values(0.0, 0.7), "test", false, 1.0, 0.7, &window(), low, high).unwrap();
            // the input rises into the high state, then falls into the low state
            let rising = (0.5 * (low + high) * 25.0 + high * 975.0) * 1e-12 * 1e15;
            let falling = (0.5 * (low + high) * 25.0 + low * 975.0) * 1e-12 * 1e15;
            assert!((e.energy_fall - (-0.07 - rising)).abs() < 1e-12, "{}", e.energy_fall);
            assert!((e.energy_rise - (0.91 - falling)).abs() < 1e-12, "{}", e.energy_rise);
        }
    }

    #[test]
    fn settle_limit_around_the_op_level() {
        let band = SETTLE_FRACTION * 0.7;
        assert!(settled(&values(0.0, 0.7 - 0.99 * band), "test", 0.7, 0.7, 0.0).is_ok());
        let error = settled(&values(0.0, 0.7 - 1.01 * band), "test", 0.7, 0.7, 0.0).unwrap_err();
        assert!(error.to_string().contains("not settled"));
        assert!(settled(&values(1.01 * band, 0.7), "test", 0.7, 0.7, 0.0).is_err());

        // an output held 2 mV off ground by leakage is settled at its .op level, not at the rail
        assert!(settled(&values(0.002, 0.7), "test", 0.7, 0.7, 0.002).is_ok());
        assert!(settled(&values(0.002 + 1.01 * band, 0.7), "test", 0.7, 0.7, 0.002).is_err());
        assert!(settled(&values(0.002 - 1.01 * band, 0.7), "test", 0.7, 0.7, 0.002).is_err());
        assert!(settled(&values(f64::NAN, 0.7), "test", 0.7, 0.7, 0.0).is_err());

        // each run's start and end on its own, a low and a high level in both orders
        for (low, high) in [(0.7, 0.0), (0.0, 0.7)] {
            assert!(settled(&values(high, low), "test", 0.7, low, high).is_ok());
            for name in ["out_start_first", "out_end_first", "out_start_second", "out_end_second"] {
                let mut v = values(high, low);
                *v.get_mut(name).unwrap() += 1.01 * band * if v[name] > 0.35 { -1.0 } else { 1.0 };
                let error = settled(&v, "test", 0.7, low, high).unwrap_err().to_string();
                assert!(error.contains(name), "{error}");
                v.remove(name);
                assert!(settled(&v, "test", 0.7, low, high).is_err());
            }
            // levels swapped: each run started in the other state
            assert!(settled(&values(low, high), "test", 0.7, low, high).is_err());
        }
    }

    #[test]
    fn entry_refuses_missing_and_empty_edges() {
        for name in ["supply_q_start_first", "supply_q_end_first", "supply_q_start_second", "supply_q_end_second"] {
            let mut v = values(0.0, 0.7);
            v.remove(name);
            let error = entry(&v, "deck x", false, 1.0, 0.7, &window(), 0.0, 0.0).unwrap_err();
            assert!(error.to_string().contains(name));
        }
        let mut v = values(0.0, 0.7);
        v.insert("slew_first".into(), 0.0);
        assert!(entry(&v, "deck x", false, 1.0, 0.7, &window(), 0.0, 0.0).is_err());
    }

    fn flat(delay_rise: f64, delay_fall: f64, slew: f64) -> Entry {
        Entry {
            delay_rise,
            delay_fall,
            slew_rise: slew,
            slew_fall: slew + 1.0,
            energy_rise: slew * 10.0,
            energy_fall: 0.0,
            pin_rise: 0.0,
            pin_fall: 0.0,
        }
    }

    fn arc(side: bool) -> Arc {
        Arc {
            input: "A".into(),
            output: "Y".into(),
            side: vec![("B".into(), side)],
            sense: Sense::NegativeUnate,
        }
    }

    #[test]
    fn default_arc_takes_the_slowest_state_per_entry_in_either_order() {
        let slow_rise = vec![vec![flat(30.0, 10.0, 5.0), flat(8.0, 10.0, 6.0)]];
        let slow_fall = vec![vec![flat(20.0, 40.0, 7.0), flat(9.0, 3.0, 8.0)]];
        let (a, b) = (arc(false), arc(true));
        for states in [vec![(&a, &slow_rise), (&b, &slow_fall)], vec![(&b, &slow_fall), (&a, &slow_rise)]] {
            let d = default_arc("A", Sense::NegativeUnate, &states, &[5.0], &[1.0, 2.0]).unwrap();
            assert_eq!(d.cell_rise.values, vec![vec![30.0, 9.0]]);
            assert_eq!(d.cell_fall.values, vec![vec![40.0, 10.0]]);
            // the slowest state in delay is not the slowest in slew at either entry
            assert_eq!(d.rise_transition.values, vec![vec![7.0, 8.0]]);
            assert_eq!(d.fall_transition.values, vec![vec![8.0, 9.0]]);
            assert_eq!(d.rise_power.values, vec![vec![70.0, 80.0]]);
            assert!(d.side.is_none());
        }
        assert!(default_arc("A", Sense::NegativeUnate, &[], &[5.0], &[1.0]).is_err());
        let short = vec![vec![flat(1.0, 1.0, 1.0)]];
        assert!(default_arc("A", Sense::NegativeUnate, &[(&a, &short)], &[5.0], &[1.0, 2.0]).is_err());
    }

    // XNOR2xp5_R input B at 0.35 V, -40 C: the states fall in 6225 and 6265 ps with
    // transitions of 2134 and 592 ps, so the slower delay carries the faster transition
    #[test]
    fn default_transition_is_its_own_envelope() {
        let entry = |delay: f64, slew: f64| Entry { delay_fall: delay, slew_fall: slew, ..flat(1.0, delay, 1.0) };
        let first = vec![vec![entry(6225.0, 2134.0), entry(6300.0, 2200.0)]];
        let second = vec![vec![entry(6265.0, 592.0), entry(6200.0, 600.0)]];
        let (a, b) = (arc(false), arc(true));
        for states in [vec![(&a, &first), (&b, &second)], vec![(&b, &second), (&a, &first)]] {
            let d = default_arc("B", Sense::NonUnate, &states, &[5.0], &[1.0, 2.0]).unwrap();
            assert_eq!(d.cell_fall.values, vec![vec![6265.0, 6300.0]]);
            assert_eq!(d.fall_transition.values, vec![vec![2134.0, 2200.0]]);
        }
    }

    #[test]
    fn capacitance_entry_stays_at_twenty_picoseconds() {
        assert_eq!(capacitance_entry(&[5.0, 10.0, 20.0, 40.0]), (2, 0));
        assert_eq!(capacitance_entry(&[5.0, 7.5, 10.0, 15.0, 20.0, 40.0, 1280.0]), (4, 0));
        assert_eq!(capacitance_entry(&[5.0, 10.0]), (1, 0));
    }

    #[test]
    fn capacitance_is_the_largest_per_edge_in_either_order() {
        let a = Entry { pin_rise: 0.5, pin_fall: 0.7, ..flat(1.0, 1.0, 1.0) };
        let b = Entry { pin_rise: 0.6, pin_fall: 0.4, ..flat(1.0, 1.0, 1.0) };
        assert_eq!(largest_charge(&[&a, &b]), Some((0.6, 0.7)));
        assert_eq!(largest_charge(&[&b, &a]), Some((0.6, 0.7)));
        assert_eq!(largest_charge(&[]), None);
    }

    #[test]
    fn vectors_and_states() {
        let function = Function {
            cell: "X".into(),
            inputs: vec!["A".into(), "B".into(), "C".into()],
            outputs: vec!["Y".into()],
            truth: vec![vec![false; 8]],
        };
        let state = state_of(&function, 0b101);
        assert_eq!(state, vec![("A".into(), true), ("B".into(), false), ("C".into(), true)]);
        assert_eq!(vector_of(&function, &state), 0b101);
        assert_eq!(with_pin(&function, &[("A".into(), true), ("C".into(), false)], "B", true), 0b011);
    }

    #[test]
    fn failed_runs_are_all_reported() {
        let job = |name: &str| Job {
            name: name.into(),
            deck: String::new(),
            netlist: String::new(),
            model: PathBuf::new(),
            osdi: PathBuf::new(),
            measures: vec![],
            rails: vec![],
        };
        let jobs = vec![job("first"), job("second"), job("third")];
        let results = vec![Ok(Values::new()), Err(anyhow::anyhow!("broken")), Err(anyhow::anyhow!("worse"))];
        let error = collect(results, &jobs).unwrap_err().to_string();
        assert!(error.starts_with("2 of 3 runs failed"));
        assert!(error.contains("second: broken") && error.contains("third: worse"));
    }
}
