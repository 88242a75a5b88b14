use std::path::{Path, PathBuf};
use std::collections::BTreeMap;
use std::process::ExitCode;
use std::time::Instant;

use anyhow::{Context, Result, bail, ensure};
use clap::{Parser, Subcommand};

use shard::characterise::{self, Entry, Setup};
use shard::deck::Window;
use shard::kit::{self, Corner, Flavour, Process};
use shard::grid::{self, Grid};
use shard::{anchors, choice, fit, fit_report, shape, deck, inversion, leakage, liberty, library, logic, mapping, measure, netlist, ngspice, shipped, study};

#[derive(Parser)]
#[command(name = "shard", about = "re-characterises ASAP7 cells at new supplies and temperatures with ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// function and every sensitising single-input transition of a cell
    Arcs {
        cell: String,
        #[arg(long)]
        json: bool,
    },
    /// Liberty fragments and headers at one corner
    Lib {
        #[arg(long)]
        vdd: f64,
        #[arg(long, allow_negative_numbers = true)]
        temp: f64,
        #[arg(short = 'o', long = "out")]
        out: PathBuf,
        /// list file, comma-separated names, or a glob over kit cell names
        #[arg(long)]
        cells: String,
        /// measure every table with ngspice instead of predicting it
        #[arg(long)]
        direct: bool,
        #[arg(long, default_value = "TT")]
        model: String,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        /// measured tables as JSON, beside the fragments' corner
        #[arg(long, default_value = "build/tables")]
        tables: PathBuf,
        /// folder of the committed scaling models
        #[arg(long, default_value = "models")]
        models: PathBuf,
        /// every arc state's worst centre from the grid check, for the self-check
        #[arg(long, default_value = grid::CENTRES_PATH)]
        centres: PathBuf,
        /// signoff configuration whose pending row a cell left out needs
        #[arg(long, default_value = "shard")]
        signoff: String,
    },
    /// the PPA protocol of the reference paper, and its figures against the written library
    Measure {
        /// list file, comma-separated names, or a glob over kit cell names
        #[arg(long)]
        cells: String,
        #[arg(long, default_value = "TT")]
        model: String,
        #[arg(long)]
        vdd: f64,
        #[arg(long, allow_negative_numbers = true)]
        temp: f64,
        /// written libraries to compare with; the driver's must be among them
        #[arg(long, value_delimiter = ',')]
        libs: Vec<PathBuf>,
        #[arg(long, default_value = "build/measure")]
        out: PathBuf,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
    },
    /// runs the anchor corners of the flavours and fits their voltage and temperature model
    Fit {
        #[command(flatten)]
        on: FitOn,
    },
    /// the name of the corner at a supply and temperature
    Corner {
        #[arg(long)]
        vdd: f64,
        #[arg(long, allow_negative_numbers = true)]
        temp: f64,
        #[arg(long, default_value = "TT")]
        model: String,
    },
    /// checks that a Yosys JSON netlist holds only cells of one Liberty file
    Mapped {
        #[arg(long)]
        lib: PathBuf,
        #[arg(long)]
        netlist: PathBuf,
    },
    /// chooses the index grid and writes it to models/asap7_grid.toml
    Grid {
        #[command(subcommand)]
        stage: GridStage,
    },
    /// studies that choose run settings
    Study {
        #[command(subcommand)]
        study: Study,
    },
}

#[derive(Subcommand)]
enum Study {
    /// runs every leakage state and the four corner entries of every arc state under each solver setting
    Solver {
        #[command(flatten)]
        at: StudyAt,
        /// solver settings to compare; "default" is ngspice's own
        #[arg(long, value_delimiter = ';', default_value = "klu itl1=500;klu itl1=2000;itl1=500")]
        options: Vec<String>,
        #[arg(long, default_value = "build/study/solver")]
        runs: PathBuf,
        /// every entry of every table instead of its four corners
        #[arg(long)]
        whole_grid: bool,
    },
    /// transients per arc state and ngspice's CPU seconds per transient of every cell's grid
    Cost {
        #[command(flatten)]
        at: StudyAt,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
    },
    /// leakage and internal-energy floors of the PPA figures, from a run at tightened tolerances
    Floors {
        #[command(flatten)]
        at: StudyAt,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        #[arg(long, default_value = "models/asap7_floors.toml")]
        out: PathBuf,
    },
    /// both leakage solutions of every input state against each other and against the kit's netlist
    Leakage {
        /// list file, comma-separated names, or a glob over kit cell names
        #[arg(long)]
        cells: String,
        /// corners as supply/temperature, for example 0.35/-40,0.9/125
        #[arg(long, value_delimiter = ',', allow_hyphen_values = true, required = true)]
        corners: Vec<String>,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        #[arg(long, default_value = "build/study/leakage")]
        out: PathBuf,
        /// writes each flavour's floor from the disagreement of the two solutions into this file
        #[arg(long)]
        floors: Option<PathBuf>,
    },
    /// leave-one-anchor-out error of every candidate basis, and the committed model on the whole grid
    Fit {
        #[command(flatten)]
        on: FitOn,
        /// folder of the direct tables, a folder per corner
        #[arg(long, default_value = "build/tables")]
        direct: PathBuf,
    },
    /// reruns the four corner entries of every arc state at half and a quarter of the time-step limit
    Timestep {
        #[command(flatten)]
        at: StudyAt,
        #[arg(long, default_value = "build/runs")]
        runs: PathBuf,
        /// every entry of the power axes instead of four
        #[arg(long)]
        whole_grid: bool,
        /// the internal-energy floors, from shard study floors, as measured at the reference corner
        #[arg(long, default_value = "models/asap7_floors.toml")]
        floors: PathBuf,
        /// prints the worst ratios and the energy misses as figures and leaves the verdict to signoff
        #[arg(long)]
        figures: bool,
        /// a netlist that must hold the one cell studied as the kit has it, such as signoff's
        #[arg(long)]
        netlist: Option<PathBuf>,
    },
}

#[derive(Subcommand)]
enum GridStage {
    /// each flavour's slew axis at the reference corner, doubled until it covers its slowest output slew
    Extend {
        #[command(flatten)]
        on: GridOn,
    },
    /// the slew factor k of each flavour at every anchor corner
    K {
        #[command(flatten)]
        on: GridOn,
    },
    /// judges the committed grid at every table centre of the three corners, changing nothing
    Check {
        #[command(flatten)]
        on: GridOn,
        /// one corner's supply instead of the three grid corners, with --temp
        #[arg(long, requires = "temp")]
        vdd: Option<f64>,
        #[arg(long, allow_negative_numbers = true, requires = "vdd")]
        temp: Option<f64>,
        /// writes every arc state's worst centre here, for the self-check of libraries from the model
        #[arg(long, conflicts_with = "energy")]
        centres: Option<PathBuf>,
        #[command(flatten)]
        energy: EnergyOn,
        /// prints the worst ratio and the count of misses as figures and leaves the verdict to signoff
        #[arg(long)]
        figures: bool,
        /// writes every centre judged here, a line each
        #[arg(long)]
        csv: Option<PathBuf>,
        /// a netlist that must hold the one cell checked as the kit has it, such as signoff's
        #[arg(long)]
        netlist: Option<PathBuf>,
    },
    /// breakpoints where bilinear interpolation at a table centre misses ngspice
    Insert {
        #[command(flatten)]
        on: GridOn,
        #[arg(long, default_value_t = 4)]
        rounds: usize,
        #[command(flatten)]
        energy: EnergyOn,
    },
}

#[derive(clap::Args)]
struct EnergyOn {
    /// judges rise_power and fall_power to 5 % or the flavour's floor, at the reference corner
    /// unless --vdd and --temp name another, instead of delay and slew at the grid corners
    #[arg(long)]
    energy: bool,
    /// the internal-energy floors, from shard study floors
    #[arg(long, default_value = "models/asap7_floors.toml")]
    floors: PathBuf,
}

impl EnergyOn {
    fn judging(&self, corner: &Corner) -> Result<choice::Judging> {
        Ok(if self.energy {
            choice::Judging::Energy(study::load_energy_floors(&self.floors, &corner.name())?)
        } else {
            choice::Judging::Timing
        })
    }
}

#[derive(clap::Args)]
struct GridOn {
    /// list file, comma-separated names, or a glob over kit cell names
    #[arg(long)]
    cells: String,
    #[arg(long, default_value = grid::DEFAULT_PATH)]
    grid: PathBuf,
    #[arg(long)]
    jobs: Option<usize>,
    #[arg(long, default_value = "build/runs")]
    runs: PathBuf,
}

#[derive(clap::Args)]
struct FitOn {
    #[arg(long, value_delimiter = ',', required = true)]
    flavours: Vec<String>,
    /// anchors file: corners and sub-grid
    #[arg(long, default_value = anchors::DEFAULT_PATH)]
    corners: PathBuf,
    /// list file, comma-separated names, or a glob over kit cell names; only the flavours' cells are fitted
    #[arg(long, default_value = "tests/cases/full_cells.txt")]
    cells: String,
    #[arg(long)]
    jobs: Option<usize>,
    #[arg(long, default_value = "build/runs")]
    runs: PathBuf,
    /// anchor tables and fit reports
    #[arg(long, default_value = "build/fit")]
    out: PathBuf,
    /// folder of the model files
    #[arg(long, default_value = "models")]
    models: PathBuf,
}

#[derive(clap::Args)]
struct StudyAt {
    /// list file, comma-separated names, or a glob over kit cell names
    #[arg(long)]
    cells: String,
    #[arg(long)]
    vdd: f64,
    #[arg(long, allow_negative_numbers = true)]
    temp: f64,
    #[arg(long)]
    jobs: Option<usize>,
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(cli) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("shard: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Arcs { cell, json } => {
            print!("{}", logic::arcs_report(&cell, json)?);
            Ok(())
        }
        Command::Lib { vdd, temp, out, cells, direct, model, jobs, runs, tables, models, centres, signoff } => {
            let corner = Corner::new(Process::parse(&model)?, vdd, temp)?;
            if direct {
                return write_direct(&corner, &resolve_cells(&cells)?, &out, &runs, &tables, jobs_or_cores(jobs));
            }
            write_model(&corner, &resolve_cells(&cells)?, &out, &runs, &models, &centres, &signoff, jobs_or_cores(jobs))
        }
        Command::Measure { cells, model, vdd, temp, libs, out, jobs, runs } => {
            let corner = Corner::new(Process::parse(&model)?, vdd, temp)?;
            run_measure(&corner, &resolve_cells(&cells)?, &libs, &out, &runs, jobs_or_cores(jobs))
        }
        Command::Fit { on } => run_fit(&on.flavours, &on.corners, &on.cells, &on.runs, &on.out, &on.models, jobs_or_cores(on.jobs)),
        Command::Corner { vdd, temp, model } => {
            println!("{}", Corner::new(Process::parse(&model)?, vdd, temp)?.name());
            Ok(())
        }
        Command::Mapped { lib, netlist } => {
            print!("{}", mapping::table(&mapping::check_files(&lib, &netlist)?));
            Ok(())
        }
        Command::Study { study: Study::Solver { at, options, runs, whole_grid } } => {
            let corner = Corner::new(Process::TT, at.vdd, at.temp)?;
            study_solver(&corner, &resolve_cells(&at.cells)?, &options, &runs, whole_grid, jobs_or_cores(at.jobs))
        }
        Command::Study { study: Study::Timestep { at, runs, whole_grid, floors, figures, netlist } } => {
            let corner = Corner::new(Process::TT, at.vdd, at.temp)?;
            let cells = resolve_cells(&at.cells)?;
            if let Some(path) = netlist {
                same_circuit(&path, &cells)?;
            }
            let floors = study::load_energy_floors(&floors, &Corner::REFERENCE.name())?;
            study_timestep(&corner, &cells, &runs, whole_grid, &floors, figures, jobs_or_cores(at.jobs))
        }
        Command::Study { study: Study::Floors { at, runs, out } } => {
            let corner = Corner::new(Process::TT, at.vdd, at.temp)?;
            study_floors(&corner, &at.cells, &resolve_cells(&at.cells)?, &runs, &out, jobs_or_cores(at.jobs))
        }
        Command::Study { study: Study::Leakage { cells, corners, jobs, runs, out, floors } } => {
            study_leakage(&cells, &corners, &runs, &out, floors.as_deref(), jobs_or_cores(jobs))
        }
        Command::Study { study: Study::Fit { on, direct } } => {
            study_fit(&on.flavours, &on.corners, &on.cells, &on.runs, &on.out, &on.models, &direct, jobs_or_cores(on.jobs))
        }
        Command::Study { study: Study::Cost { at, runs } } => {
            let corner = Corner::new(Process::TT, at.vdd, at.temp)?;
            study_cost(&corner, &resolve_cells(&at.cells)?, &runs, jobs_or_cores(at.jobs))
        }
        Command::Grid { stage: GridStage::Extend { on } } => {
            let grid = choice::extend(&resolve_cells(&on.cells)?, &on.runs, jobs_or_cores(on.jobs))?;
            write_atomic(&on.grid, &grid.text()?)
        }
        Command::Grid { stage: GridStage::K { on } } => {
            let mut grid = Grid::load(&on.grid)?;
            let rows = choice::measure_k(&mut grid, &resolve_cells(&on.cells)?, &on.runs, jobs_or_cores(on.jobs))?;
            print!("{}", choice::k_table(&rows));
            write_atomic(&on.grid, &grid.text()?)
        }
        Command::Grid { stage: GridStage::Check { on, vdd, temp, centres, energy, figures, csv, netlist } } => {
            let mut grid = Grid::load(&on.grid)?;
            let cells = resolve_cells(&on.cells)?;
            if let Some(path) = netlist {
                same_circuit(&path, &cells)?;
            }
            let corners = match (vdd, temp) {
                (Some(vdd), Some(temp)) => vec![Corner::new(Process::TT, vdd, temp)?],
                _ if energy.energy => vec![Corner::REFERENCE],
                _ => choice::grid_corners()?,
            };
            let judging = energy.judging(&corners[0])?;
            let choices = choice::insert(&mut grid, &cells, &corners, 1, false, &judging, &on.runs, jobs_or_cores(on.jobs))?;
            print!("{}", choice::insert_table(&choices, &corners, &judging));
            if let Some(path) = centres {
                let file = grid::Centres {
                    generator: "shard grid check".to_string(),
                    run: choice::provenance("check")?,
                    corners: corners.iter().map(|c| c.name()).collect(),
                    state: choices.iter().flat_map(|c| c.states.clone()).collect(),
                };
                write_atomic(&path, &file.text()?)?;
                println!("wrote {} ({} arc states)", path.display(), file.state.len());
            }
            if let Some(path) = csv {
                let lines: Vec<&str> = choices.iter().flat_map(|c| c.rows.iter().map(String::as_str)).collect();
                write_atomic(&path, &format!("{}\n{}\n", choice::CENTRE_COLUMNS, lines.join("\n")))?;
            }
            let misses: usize = choices.iter().map(|c| c.misses).sum();
            let worst = choice::worst_ratio(&choices)?;
            if misses > 0 && !(worst > 1.0) {
                bail!("{misses} centre values miss, but no error over its bound is a number past 1");
            }
            if figures {
                println!("worst_ratio = {worst:.4}");
                println!("misses = {misses}");
                return Ok(());
            }
            if misses > 0 {
                let (over, _) = judging.words();
                bail!("{misses} centre values miss, worst {worst:.2} of the {over}");
            }
            Ok(())
        }
        Command::Grid { stage: GridStage::Insert { on, rounds, energy } } => {
            let mut grid = Grid::load(&on.grid)?;
            let corners = if energy.energy { vec![Corner::REFERENCE] } else { choice::grid_corners()? };
            let judging = energy.judging(&corners[0])?;
            let choices = choice::insert(&mut grid, &resolve_cells(&on.cells)?, &corners, rounds, true, &judging, &on.runs, jobs_or_cores(on.jobs))?;
            print!("{}", choice::insert_table(&choices, &corners, &judging));
            write_atomic(&on.grid, &grid.text()?)
        }
    }
}

/// the one cell of `cells` as the netlist at `path` holds it must be the kit's, device for device
fn same_circuit(path: &Path, cells: &[String]) -> Result<()> {
    let [cell] = cells else {
        bail!("--netlist names the circuit of one cell, and {} are listed", cells.len());
    };
    let given = netlist::read_cell(path, cell)?;
    if !given.same_circuit(&netlist::load(cell)?) {
        bail!("{}: {cell} differs from the kit's netlist, which the decks simulate", path.display());
    }
    Ok(())
}

fn flavours_in(names: &[String], anchors: &anchors::Anchors, corners: &Path) -> Result<Vec<Flavour>> {
    let mut wanted = Vec::new();
    for name in names {
        let flavour = Flavour::from_name(name)?;
        if !anchors.flavours.contains(&flavour) {
            bail!("{}: flavour {} has no anchors", corners.display(), flavour.name());
        }
        wanted.push(flavour);
    }
    Ok(wanted)
}

/// the anchors of one flavour's cells, run or read from the cache, with their tables written under `out`
fn flavour_anchors(flavour: Flavour, anchors: &anchors::Anchors, cells: &str, runs: &Path, out: &Path, jobs: usize) -> Result<Vec<anchors::AnchorCell>> {
    let names: Vec<String> = resolve_cells(cells)?.into_iter().filter(|cell| Flavour::of_cell(cell).is_ok_and(|f| f == flavour)).collect();
    if names.is_empty() {
        bail!("{cells}: no cell of flavour {}", flavour.name());
    }
    let read = anchors::run(anchors, &names, runs, jobs)?;
    for cell in &read {
        write_atomic(&out.join("anchors").join(&cell.corner).join(format!("{}.json", cell.cell)), &serde_json::to_string(cell)?)?;
    }
    Ok(read)
}

/// the anchors of a flavour's cells and their leakage corners, arranged per cell
fn flavour_series(flavour: Flavour, anchors: &anchors::Anchors, cells: &str, runs: &Path, out: &Path, jobs: usize) -> Result<(Vec<anchors::AnchorCell>, Vec<fit::CellSeries>)> {
    let readings = flavour_anchors(flavour, anchors, cells, runs, out, jobs)?;
    let mut series = fit_report::all_series(&readings)?;
    let names: Vec<String> = series.iter().map(|one| one.cell.clone()).collect();
    let leakage = anchors::leakage_readings(anchors, &readings, &names, runs, jobs)?;
    fit_report::attach_leakage(&mut series, &leakage)?;
    Ok((readings, series))
}

fn delay_shift(flavour: Flavour) -> Result<f64> {
    fit::delay_shift(&characterise::thresholds(&shipped::shipped_header(flavour)?))
}

fn run_fit(flavours: &[String], corners: &Path, cells: &str, runs: &Path, out: &Path, models: &Path, jobs: usize) -> Result<()> {
    let anchors = anchors::Anchors::load(corners)?;
    let mut inversion_rows = Vec::new();
    let mut failures = Vec::new();
    for flavour in flavours_in(flavours, &anchors, corners)? {
        let ranks = fit_report::chosen(flavour)?;
        let (_, series) = flavour_series(flavour, &anchors, cells, runs, out, jobs)?;
        let shift = delay_shift(flavour)?;
        let misses = shape::leave_one_out(&series, &ranks, shift, &fit::Kind::ALL)?;
        let args: Vec<String> = std::env::args().collect();
        let mut model = fit_report::model(flavour, &series, &ranks, shift, fit_report::command_line(&args))?;
        shape::set_checks(&mut model, &series, &misses)?;
        let text = model.text()?;
        let path = shape::model_path(models, flavour);
        write_atomic(&path, &text)?;
        println!("wrote {} ({} bytes, shapes of {})", path.display(), text.len(), ranks.label());

        write_atomic(&out.join(format!("loao_{}.csv", flavour.name())), &fit_report::csv(&misses))?;
        let summary = fit_report::summary_text(&misses);
        write_atomic(&out.join(format!("loao_{}.md", flavour.name())), &summary)?;
        println!("leave-one-anchor-out, shapes of {}:\n\n{summary}", ranks.label());

        // the model as written, at every anchor
        let mut residual = Vec::new();
        for one in &series {
            residual.extend(shape::judge(&model, model.cell(&one.cell)?, one)?);
        }
        let text = fit_report::summary_text(&residual);
        write_atomic(&out.join(format!("residual_{}.md", flavour.name())), &text)?;
        println!("the model as written at the anchors:\n\n{text}");

        let (rows, text, outside) = flavour_inversion(flavour, &model, &series, &misses, runs, jobs)?;
        write_atomic(&out.join(format!("inversion_{}.md", flavour.name())), &text)?;
        println!("temperature inversion:\n\n{text}");
        inversion_rows.extend(rows);
        failures.extend(outside);
    }
    write_atomic(&out.join("inversion.csv"), &inversion::csv(&inversion_rows))?;
    if !failures.is_empty() {
        bail!("the direct crossing lies outside the model's interval: {}", failures.join("; "));
    }
    Ok(())
}

/// Every delay table of the flavour at the PPA point, the class medians, and INVx1's interval
/// against a direct sweep in 10 mV steps, which must cross inside it.
fn flavour_inversion(flavour: Flavour, model: &shape::Model, series: &[fit::CellSeries], misses: &[fit::Miss], runs: &Path, jobs: usize) -> Result<(Vec<inversion::ArcInversion>, String, Vec<String>)> {
    let grid = Grid::load(Path::new(grid::DEFAULT_PATH))?;
    let k = |vdd: f64, temp: f64| grid.k(flavour, vdd, temp);
    let reference = Setup::new(Corner::REFERENCE, flavour, runs, jobs)?;
    let delays: Vec<&fit::Miss> = misses.iter().filter(|m| m.kind == fit::Kind::Delay).collect();
    let mut rows = Vec::new();
    for one in series {
        let prepared = characterise::prepare(&reference, &one.cell)?;
        let tables = characterise::characterise(&reference, &prepared)?;
        let own: Vec<&fit::Miss> = delays.iter().copied().filter(|m| m.cell == one.cell).collect();
        for arc in &prepared.arcs {
            let key = fit::StateKey { input: arc.input.clone(), output: arc.output.clone(), side: deck::side_label(&arc.side) };
            let table = library::state_table(&tables, arc)?;
            for (quantity, reference_table) in [(fit::Quantity::CellRise, &table.cell_rise), (fit::Quantity::CellFall, &table.cell_fall)] {
                let class = fit_report::class_of(&prepared.cell, &prepared.function, &key, quantity)?;
                rows.push(inversion::arc_inversion(model, one, &key, quantity, class, reference_table, &own, fit::INTERIOR_SUPPLIES, &k)?);
            }
        }
    }

    let mut text = format!(
        "At the PPA point ({} ps edge, {} fF), from the model on a {} mV sweep. Of {} delay tables, {} have a hot delay below the cold one at some supply.\n\n",
        inversion::EDGE_PS,
        inversion::LOAD_FF,
        inversion::MODEL_STEP * 1000.0,
        rows.len(),
        rows.iter().filter(|r| !r.inverted.is_empty()).count()
    );
    text.push_str("| class | stack depth | tables crossing | median arc | point V | interval V |\n|---|---|---|---|---|---|\n");
    let span = |row: &inversion::ArcInversion| match row.interval {
        Some((low, high, open)) => format!("{low:.3} to {high:.3}{}", if open { " (reaches the sweep's end)" } else { "" }),
        None => "none".to_string(),
    };
    for (row, count) in inversion::class_medians(&rows) {
        text.push_str(&format!("| {} | {} | {count} | {} {} | {:.3} | {} |\n", row.class.0, row.class.1, row.cell, row.arc, row.point.unwrap_or(f64::NAN), span(row)));
    }

    // INVx1 against ngspice
    let cell = format!("INVx1_ASAP7_75t_{}", flavour.name());
    let own: Vec<&inversion::ArcInversion> = rows.iter().filter(|r| r.cell == cell).collect();
    let mut outside = Vec::new();
    if own.is_empty() {
        bail!("{cell} is not fitted, so the inversion has no direct sweep");
    }
    let ends: Vec<f64> = own.iter().filter_map(|r| r.interval).flat_map(|(low, high, _)| [low, high]).collect();
    ensure!(!ends.is_empty(), "{cell}: no crossing in the model, so no interval to sweep");
    let low = ends.iter().copied().fold(f64::INFINITY, f64::min) - 0.05;
    let high = ends.iter().copied().fold(f64::NEG_INFINITY, f64::max) + 0.05;
    let supplies = inversion::sweep(low.max(0.35), high.min(0.90), inversion::DIRECT_STEP);
    let direct = inversion::direct_sweep(&cell, &supplies, runs, jobs)?;
    text.push_str(&format!(
        "\n{cell} against ngspice at the same point, {} supplies from {:.2} to {:.2} V in {} mV steps at {} C and {} C:\n\n| table | model point V | interval V | width mV | worst error of the difference | direct crossing V | inside |\n|---|---|---|---|---|---|---|\n",
        supplies.len(),
        supplies[0],
        supplies[supplies.len() - 1],
        inversion::DIRECT_STEP * 1000.0,
        inversion::COLD,
        inversion::HOT
    ));
    for row in &own {
        let edge = if row.table == "cell_rise" { 0 } else { 1 };
        let difference: Vec<f64> = direct.iter().map(|p| p.hot[edge] - p.cold[edge]).collect();
        let crossings = inversion::crossings(&supplies, &difference)?;
        let (low, high, _) = row.interval.context("no interval")?;
        let inside = !crossings.is_empty() && crossings.iter().all(|&c| c >= low && c <= high);
        let crossing_text = if crossings.is_empty() { "none in the sweep".to_string() } else { crossings.iter().map(|c| format!("{c:.4}")).collect::<Vec<_>>().join(", ") };
        text.push_str(&format!(
            "| {} | {:.4} | {} | {:.0} | {:.4} at {} | {crossing_text} | {} |\n",
            row.table,
            row.point.unwrap_or(f64::NAN),
            span(row),
            (high - low) * 1000.0,
            row.error,
            row.error_at,
            if inside { "yes" } else { "no" }
        ));
        if !inside {
            outside.push(format!("{cell} {}: direct {crossing_text} V against {low:.4} to {high:.4} V", row.table));
        }
    }
    Ok((rows, text, outside))
}

fn study_fit(flavours: &[String], corners: &Path, cells: &str, runs: &Path, out: &Path, models: &Path, direct: &Path, jobs: usize) -> Result<()> {
    let anchors = anchors::Anchors::load(corners)?;
    for flavour in flavours_in(flavours, &anchors, corners)? {
        let (readings, series) = flavour_series(flavour, &anchors, cells, runs, out, jobs)?;
        let shift = delay_shift(flavour)?;

        // the per-entry yardstick, the bases shared by every entry, and the shapes
        let mut text = fit_report::study_header(&fit_report::TIMING);
        let yardstick = fit_report::yardstick(&series, shift)?;
        write_atomic(&out.join(format!("yardstick_{}.csv", flavour.name())), &fit_report::csv(&yardstick))?;
        let anchor_count = series.first().map(|one| one.corners.len()).unwrap_or(0);
        text.push_str(&fit_report::study_row("per entry: spline in 1/V, spline in T", &(30 * anchor_count).to_string(), &yardstick, &fit_report::TIMING));
        text.push('\n');
        for basis in fit_report::candidates() {
            let started = Instant::now();
            let misses = fit_report::leave_one_out(&series, &basis, shift)?;
            text.push_str(&fit_report::study_row(&basis.label(), &basis.count().to_string(), &misses, &fit_report::TIMING));
            text.push('\n');
            eprintln!("{}: {:.0} s", basis.label(), started.elapsed().as_secs_f64());
        }
        for rank in fit_report::shape_candidates() {
            let ranks = shape::Ranks { delay: rank, slew: rank, energy: rank, capacitance: rank, leakage: rank };
            let misses = shape::leave_one_out(&series, &ranks, shift, &fit_report::TIMING)?;
            let count = 30 * rank;
            text.push_str(&fit_report::study_row(&format!("{rank} shapes, per entry"), &count.to_string(), &misses, &fit_report::TIMING));
            text.push('\n');
            eprintln!("{rank} shapes done");
        }
        text.push('\n');
        text.push_str(&fit_report::study_header(&fit_report::SCALAR));
        text.push_str(&fit_report::study_row("per corner: spline in 1/V, spline in T", &anchor_count.to_string(), &yardstick, &fit_report::SCALAR));
        text.push('\n');
        for basis in fit_report::scalar_candidates() {
            let misses = fit_report::leave_one_out(&series, &basis, shift)?;
            text.push_str(&fit_report::study_row(&basis.scalar_label(), &basis.scalar_count().to_string(), &misses, &fit_report::SCALAR));
            text.push('\n');
        }
        for rank in fit_report::shape_candidates() {
            let ranks = shape::Ranks { delay: rank, slew: rank, energy: rank, capacitance: rank, leakage: rank };
            let misses = shape::leave_one_out(&series, &ranks, shift, &fit_report::SCALAR)?;
            text.push_str(&fit_report::study_row(&format!("{rank} shapes"), &rank.to_string(), &misses, &fit_report::SCALAR));
            text.push('\n');
        }
        write_atomic(&out.join(format!("study_{}.md", flavour.name())), &text)?;
        println!("{text}");

        // each held-out cell carried by a model fitted without it
        let model = shape::Model::load(&shape::model_path(models, flavour), flavour)?;
        let suffix = format!("_ASAP7_75t_{}", flavour.name());
        let name = |base: &str| format!("{base}{suffix}");
        let size = fit_report::size_transfer(&model, &series, &name("BUFx8"), [(&name("BUFx4"), 4.0), (&name("BUFx12"), 12.0)], 8.0)?;
        let function = fit_report::function_transfer(&model, &series, &name("MAJIxp5"))?;
        let transfer = fit_report::transfer_text(&[
            ("BUFx8 from BUFx4 and BUFx12 in ln(drive)".to_string(), size),
            ("MAJIxp5 from the class medians".to_string(), function),
        ]);
        write_atomic(&out.join(format!("transfer_{}.md", flavour.name())), &transfer)?;
        println!("transfer to held-out cells, shapes of {}:\n\n{transfer}", model.ranks.label());

        // what the anchors cost, from ngspice's own analysis times
        let names: Vec<String> = readings.iter().map(|r| r.cell.clone()).collect::<std::collections::BTreeSet<_>>().into_iter().collect();
        let mut cost = String::from("| corner | transients | CPU s per transient | CPU h |\n|---|---|---|---|\n");
        let (mut all_transients, mut all_seconds) = (0, 0.0);
        let work = anchors::plan(&anchors, &names, runs, jobs)?;
        for corner in &anchors.corners {
            let mut list = Vec::new();
            for (setup, prepared, positions) in work.iter().filter(|(setup, _, _)| setup.corner == *corner) {
                list.extend(characterise::entry_jobs(setup, prepared, &positions.slews, &positions.loads)?.into_iter().map(|(job, _)| job));
            }
            let (seconds, _) = analysis_cost(&list, runs)?;
            cost.push_str(&format!("| {} | {} | {:.3} | {:.2} |\n", corner.name(), list.len(), seconds / list.len().max(1) as f64, seconds / 3600.0));
            all_transients += list.len();
            all_seconds += seconds;
        }
        cost.push_str(&format!("| all | {all_transients} | {:.3} | {:.2} |\n", all_seconds / all_transients.max(1) as f64, all_seconds / 3600.0));
        write_atomic(&out.join(format!("cost_{}.md", flavour.name())), &cost)?;
        println!("anchor cost:\n\n{cost}");

        // the committed model on the whole grid of every anchor with direct tables
        let grid = Grid::load(Path::new(grid::DEFAULT_PATH))?;
        let mut rows = Vec::new();
        for corner in &anchors.corners {
            let folder = direct.join(corner.name());
            if corner.is_reference() || !folder.is_dir() {
                continue;
            }
            let positions = |cell: &str| anchors.sub_grid.cell_positions(&grid, cell);
            let (list, absent) = fit_report::full_grid(&model, &grid, corner.vdd, corner.temp, &direct.join("tt"), &folder, &positions)?;
            rows.push((corner.name(), list, absent));
        }
        let whole = fit_report::full_grid_text(&rows);
        write_atomic(&out.join(format!("full_grid_{}.md", flavour.name())), &whole)?;
        println!("the committed model on the whole grid:\n\n{whole}");
    }
    Ok(())
}

fn ppa_setup(corner: &Corner, runs: &Path, jobs: usize, options: Option<String>) -> Result<measure::PpaSetup> {
    let grid = Grid::load(Path::new(grid::DEFAULT_PATH))?;
    Ok(measure::PpaSetup {
        k: grid.k_at(Flavour::R, corner)?,
        corner: corner.clone(),
        model: kit::model_path(corner.process)?,
        osdi: kit::osdi_path()?,
        runs: runs.to_path_buf(),
        jobs,
        options,
        load_ff: measure::PPA_LOAD_FF,
    })
}

fn run_measure(corner: &Corner, cells: &[String], libs: &[PathBuf], out: &Path, runs: &Path, jobs: usize) -> Result<()> {
    let setup = ppa_setup(corner, runs, jobs, None)?;
    let folder = out.join(corner.name());
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;

    let runs = measure::measure_cells(&setup, cells)?;
    let mut details = String::from("cell,input,input_edge,side,output_edge,delay_s,output_slew_s,input_slew_s,leakage_w,switching_j,load_j\n");
    for (cell, measured, _) in &runs {
        for m in measured {
            details.push_str(&format!(
                "{cell},{},{},{},{},{:e},{:e},{:e},{:e},{:e},{:e}\n",
                m.scenario.input,
                if m.scenario.rising_input { "rise" } else { "fall" },
                deck::side_label(&m.scenario.side),
                if m.scenario.rising_output { "rise" } else { "fall" },
                m.delay,
                m.output_slew,
                m.input_slew,
                m.leakage,
                m.switching,
                m.load_energy
            ));
        }
    }
    let rows: Vec<(String, measure::Figures)> = runs.iter().map(|(cell, _, figures)| (cell.clone(), figures.clone())).collect();
    write_atomic(&folder.join("ppa.csv"), &measure::csv(&rows))?;
    write_atomic(&folder.join("scenarios.csv"), &details)?;
    println!("wrote {}", folder.join("ppa.csv").display());
    if libs.is_empty() {
        println!("no library given, so nothing is compared");
        return Ok(());
    }
    let table = compare(&setup, &runs, libs, &folder)?;
    write_atomic(&folder.join("comparison.md"), &table.text)?;
    print!("{}", table.text);
    if !table.misses.is_empty() {
        bail!("PPA delays past {} % of OpenSTA's timing of the library: {}", measure::DELAY_BOUND * 100.0, table.misses.join("; "));
    }
    Ok(())
}

fn study_floors(corner: &Corner, list: &str, cells: &[String], runs: &Path, out: &Path, jobs: usize) -> Result<()> {
    let mut runs_of = Vec::new();
    for options in [None, Some(measure::TIGHT_OPTIONS.to_string())] {
        let setup = ppa_setup(corner, runs, jobs, options)?;
        let rows: Vec<(String, measure::Figures)> =
            measure::measure_cells(&setup, cells)?.into_iter().map(|(cell, _, figures)| (cell, figures)).collect();
        runs_of.push(rows);
    }
    println!("| cell | leakage pW | tightened | internal energy fJ | tightened |");
    println!("|---|---|---|---|---|");
    for ((cell, a), (_, b)) in runs_of[0].iter().zip(&runs_of[1]) {
        println!("| {cell} | {:.4} | {:.4} | {:.5} | {:.5} |", a.leakage * 1e12, b.leakage * 1e12, a.internal_energy * 1e15, b.internal_energy * 1e15);
    }
    // one floor of each class per flavour, from that flavour's cells alone
    let mut per_flavour = Vec::new();
    for (flavour, names) in flavour_of_all(cells)? {
        let own = |rows: &[(String, measure::Figures)]| rows.iter().filter(|(cell, _)| names.contains(cell)).cloned().collect::<Vec<_>>();
        per_flavour.push((flavour, measure::floors(&own(&runs_of[0]), &own(&runs_of[1]))?));
    }
    let text = study::ppa_floor_block(
        &format!("--cells {list} --vdd {} --temp {}", kit::format_number(corner.vdd), kit::format_number(corner.temp)),
        &corner.name(),
        &per_flavour,
    );
    let existing = if out.exists() { kit::read_text(out)? } else { String::new() };
    write_atomic(out, &study::replace_block(&existing, study::PPA_MARK, &text)?)?;
    for (flavour, floors) in &per_flavour {
        println!(
            "{}: leakage floor {:e} W ({}), internal energy floor {:e} J ({})",
            flavour.name(),
            floors.leakage,
            floors.leakage_cell,
            floors.internal_energy,
            floors.internal_energy_cell
        );
    }
    println!("wrote {}", out.display());
    Ok(())
}

/// a corner written as supply/temperature
fn parse_corner(text: &str) -> Result<Corner> {
    let (vdd, temp) = text.split_once('/').with_context(|| format!("corner {text} is not supply/temperature"))?;
    let number = |part: &str| part.trim().parse::<f64>().with_context(|| format!("corner {text}: {part} is not a number"));
    Corner::new(Process::TT, number(vdd)?, number(temp)?)
}

fn study_leakage(list: &str, corners: &[String], runs: &Path, out: &Path, floors: Option<&Path>, jobs: usize) -> Result<()> {
    let corners = corners.iter().map(|text| parse_corner(text)).collect::<Result<Vec<_>>>()?;
    let cells = resolve_cells(list)?;
    let rows = study::leakage_rows(&corners, &flavour_of_all(&cells)?, runs, jobs)?;
    for corner in &corners {
        let own: Vec<study::LeakageRow> = rows.iter().filter(|r| r.reading.corner == corner.name()).cloned().collect();
        write_atomic(&out.join(format!("{}.csv", corner.name())), &study::leakage_csv(&own))?;
    }
    print!("{}", study::leakage_summary(&rows));
    if let Some(path) = floors {
        let command = format!("--cells {list} --corners {}", corners.iter().map(|c| format!("{}/{}", kit::format_number(c.vdd), kit::format_number(c.temp))).collect::<Vec<_>>().join(","));
        let block = study::leakage_floor_block(&rows, &command)?;
        let existing = if path.exists() { kit::read_text(path)? } else { String::new() };
        write_atomic(path, &study::replace_block(&existing, study::WITNESS_MARK, &block)?)?;
        println!("wrote the leakage floors of the two solutions to {}", path.display());
    }
    let failed: Vec<String> = rows
        .iter()
        .filter_map(|r| r.verdict.as_ref().err().map(|error| format!("{} {} at {}: {error}", r.reading.cell, r.reading.state, r.reading.corner)))
        .collect();
    if !failed.is_empty() {
        bail!("{} leakage states failed:\n{}", failed.len(), failed.join("\n"));
    }
    Ok(())
}

struct Comparison {
    text: String,
    misses: Vec<String>,
}

/// the library that holds a cell, read once
fn library_of<'a>(libraries: &'a [(PathBuf, shipped::Group)], cell: &str) -> Result<&'a (PathBuf, shipped::Group)> {
    libraries
        .iter()
        .find(|(_, group)| group.group("cell", cell).is_some())
        .with_context(|| format!("no library given holds {cell}"))
}

fn compare(
    setup: &measure::PpaSetup,
    runs: &[(String, Vec<measure::Measured>, measure::Figures)],
    libs: &[PathBuf],
    folder: &Path,
) -> Result<Comparison> {
    let libraries = libs
        .iter()
        .map(|path| Ok((path.clone(), shipped::read_library(path)?)))
        .collect::<Result<Vec<_>>>()?;
    let window = measure::window(setup);
    let mut text = String::from(
        "| cell | worst rise delay ps, SPICE | OpenSTA | error | worst fall delay ps, SPICE | OpenSTA | error | leakage pW, SPICE | library | error | internal energy fJ, SPICE | library | error |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    let mut misses = Vec::new();
    let driver = library_of(&libraries, measure::DRIVER)?.0.clone();
    for (cell, measured, figures) in runs {
        let (file, library) = library_of(&libraries, cell)?;
        let (leakage, energy) = measure::library_figures(library, file, cell, measured, &window, setup.load_ff)?;
        let timed = [driver.clone(), file.clone()];
        let (rise, fall) = measure::sta_worst(&timed, cell, measured, setup.load_ff, &folder.join("sta").join(cell))?;
        let rise_error = measure::error(rise, figures.worst_rise_delay)?;
        let fall_error = measure::error(fall, figures.worst_fall_delay)?;
        for (edge, error) in [("rise", rise_error), ("fall", fall_error)] {
            if measure::delay_misses(error) {
                misses.push(format!("{cell} {edge} {:+.1} %", error * 100.0));
            }
        }
        text.push_str(&format!(
            "| {cell} | {:.2} | {:.2} | {:+.2} % | {:.2} | {:.2} | {:+.2} % | {:.3} | {:.3} | {:+.2} % | {:.4} | {:.4} | {:+.2} % |\n",
            figures.worst_rise_delay * 1e12,
            rise * 1e12,
            rise_error * 100.0,
            figures.worst_fall_delay * 1e12,
            fall * 1e12,
            fall_error * 100.0,
            figures.leakage * 1e12,
            leakage * 1e12,
            measure::error(leakage, figures.leakage)? * 100.0,
            figures.internal_energy * 1e15,
            energy * 1e15,
            measure::error(energy, figures.internal_energy)? * 100.0,
        ));
    }
    Ok(Comparison { text, misses })
}

fn jobs_or_cores(jobs: Option<usize>) -> usize {
    jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)).max(1)
}

/// a list file (one name a line, # comments), comma-separated names, or a glob over kit cell names
fn resolve_cells(spec: &str) -> Result<Vec<String>> {
    let path = Path::new(spec);
    let names: Vec<String> = if path.is_file() {
        kit::read_text(path)?
            .lines()
            .map(|line| line.split('#').next().unwrap_or("").trim().to_string())
            .filter(|line| !line.is_empty())
            .collect()
    } else if spec.contains('*') {
        let mut found = Vec::new();
        for flavour in [Flavour::R, Flavour::L, Flavour::SL] {
            for name in shard::netlist::cell_names(&kit::netlist_path(flavour)?)? {
                if glob_match(spec, &name) {
                    found.push(name);
                }
            }
        }
        if found.is_empty() {
            bail!("no kit cell matches {spec}");
        }
        found
    } else if spec.ends_with(".txt") {
        bail!("cell list {spec} is missing");
    } else {
        spec.split(',').map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect()
    };
    if names.is_empty() {
        bail!("no cells given in {spec}");
    }
    Ok(names)
}

fn glob_match(pattern: &str, name: &str) -> bool {
    let parts: Vec<&str> = pattern.split('*').collect();
    let mut rest = name;
    for (index, part) in parts.iter().enumerate() {
        if index == 0 {
            match rest.strip_prefix(part) {
                Some(r) => rest = r,
                None => return false,
            }
        } else if index == parts.len() - 1 {
            return rest.ends_with(part);
        } else {
            match rest.find(part) {
                Some(at) => rest = &rest[at + part.len()..],
                None => return false,
            }
        }
    }
    rest.is_empty()
}

fn flavour_of_all(cells: &[String]) -> Result<Vec<(Flavour, Vec<String>)>> {
    let mut groups: Vec<(Flavour, Vec<String>)> = Vec::new();
    for cell in cells {
        let flavour = Flavour::of_cell(cell)?;
        match groups.iter_mut().find(|(f, _)| *f == flavour) {
            Some((_, list)) => list.push(cell.clone()),
            None => groups.push((flavour, vec![cell.clone()])),
        }
    }
    Ok(groups)
}

fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let dir = path.parent().context("output path has no folder")?;
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let partial = path.with_extension("partial");
    std::fs::write(&partial, text).with_context(|| format!("writing {}", partial.display()))?;
    std::fs::rename(&partial, path).with_context(|| format!("renaming to {}", path.display()))?;
    Ok(())
}

fn write_direct(corner: &Corner, cells: &[String], out: &Path, runs: &Path, tables: &Path, jobs: usize) -> Result<()> {
    let corner_dir = out.join(corner.name());
    for (flavour, names) in flavour_of_all(cells)? {
        let setup = Setup::new(corner.clone(), flavour, runs, jobs)?;
        let mut fragments = Vec::new();
        let mut left_out = Vec::new();
        for name in &names {
            let started = Instant::now();
            let prepared = characterise::prepare(&setup, name)?;
            let measured = match characterise::characterise(&setup, &prepared) {
                Ok(measured) => measured,
                Err(error) => {
                    left_out.push((name.clone(), left_out_reason(error)?));
                    continue;
                }
            };
            let fragment = liberty::write_fragment(&measured, &setup.header)?;
            let json = serde_json::to_string_pretty(&measured)?;
            fragments.push((name.clone(), fragment, json));
            eprintln!("{name} at {}: {:.1} s", corner.name(), started.elapsed().as_secs_f64());
        }
        // nothing is written until every cell of the flavour has passed
        let sizes = setup.grid.sizes(flavour);
        let header = liberty::write_header(&setup.header, corner, flavour, &sizes)?;
        write_atomic(&corner_dir.join(format!("header_{}.lib", flavour.name())), &header)?;
        write_atomic(&corner_dir.join("end.lib"), liberty::library_end())?;
        for (name, fragment, json) in fragments {
            write_atomic(&corner_dir.join(format!("{name}.lib")), &fragment)?;
            write_atomic(&tables.join(corner.name()).join(format!("{name}.json")), &json)?;
            remove_if_present(&corner_dir.join(format!("{name}.left_out")))?;
        }

        // a cell left out keeps no fragment, and make merge skips it by its note
        for (name, reason) in left_out {
            remove_if_present(&corner_dir.join(format!("{name}.lib")))?;
            remove_if_present(&tables.join(corner.name()).join(format!("{name}.json")))?;
            write_atomic(&corner_dir.join(format!("{name}.left_out")), &format!("{reason}\n"))?;
            eprintln!("left out: {reason}");
        }
    }
    Ok(())
}

/// Every table from the reference corner's tables and the model, then each arc state run
/// again at its two self-check places. A cell whose check misses is left out of the corner.
fn write_model(corner: &Corner, cells: &[String], out: &Path, runs: &Path, models: &Path, centres: &Path, signoff: &str, jobs: usize) -> Result<()> {
    let corner_dir = out.join(corner.name());
    for (flavour, names) in flavour_of_all(cells)? {
        let path = shape::model_path(models, flavour);
        let model = shape::Model::load(&path, flavour)?;
        let centres = grid::Centres::load(centres)?;
        let extrapolation = library::extrapolation(&model, corner.vdd, corner.temp);
        if let Some(reason) = &extrapolation {
            eprintln!("warning: {} at {}: {reason}", flavour.name(), corner.name());
        }
        let reference = Setup::new(Corner::REFERENCE, flavour, runs, jobs)?;
        let setup = Setup::new(corner.clone(), flavour, runs, jobs)?;
        let mut fragments = Vec::new();
        let mut left_out = Vec::new();
        let mut report = String::from("cell,arc,quantity,place,slew_ps,load_ff,table,ngspice,ratio\n");
        for name in &names {
            let started = Instant::now();
            let prepared_reference = characterise::prepare(&reference, name)?;
            let measured = match characterise::characterise(&reference, &prepared_reference) {
                Ok(measured) => measured,
                Err(error) => {
                    left_out.push((name.clone(), format!("at the reference corner: {}", left_out_reason(error)?)));
                    continue;
                }
            };
            let predicted = library::predict(&model, &prepared_reference, &measured, corner.vdd, corner.temp, setup.k)?;

            // the self-check at the corner
            let prepared = characterise::prepare(&setup, name)?;
            let points = library::check_points(&model, &centres, &prepared, &predicted)?;
            // a state whose second solution ran is judged against both where they disagree
            let readings = characterise::leakage_readings(&setup, &prepared)?;
            let mut references = Vec::new();
            let mut failed = Vec::new();
            for reading in &readings {
                match (&reading.witnessed, reading.second) {
                    (Ok(watts), _) => references.push(library::LeakageReference::Confirmed(watts * 1e12)),
                    (Err(_), Some(second)) => references.push(library::LeakageReference::Disagreeing(leakage::device_sum(&reading.values)? * 1e12, second * 1e12)),
                    (Err(why), None) => failed.push(why.clone()),
                }
            }
            if !failed.is_empty() {
                let unconfirmed = leakage::Unwitnessed { cell: name.clone(), corner: corner.name(), states: failed };
                left_out.push((name.clone(), unconfirmed.to_string()));
                continue;
            }
            let first: Vec<&ngspice::Values> = readings.iter().map(|reading| &reading.values).collect();
            let levels = characterise::state_levels(&setup, &prepared, &first)?;
            let positions: Vec<(usize, f64, f64)> = points.iter().map(|p| (p.arc, p.slew, p.load)).collect();
            let entries = characterise::entries_at(&setup, &prepared, &levels, &positions)?;
            let mut judged = library::judge(&points, &entries)?;
            judged.extend(library::judge_leakage(name, &predicted.leakage, &references)?);
            let at = |value: f64| if value.is_finite() { value.to_string() } else { String::new() };
            for one in &judged {
                report.push_str(&format!(
                    "{name},\"{}\",{},{},{},{},{},{},{:.4}\n",
                    &one.label[name.len() + 1..],
                    one.table_name,
                    one.place.name(),
                    at(one.slew),
                    at(one.load),
                    one.table,
                    one.ngspice,
                    one.ratio
                ));
            }
            let worst = library::worst(&judged).context("the self-check judged no value")?;
            eprintln!("{name} at {} from the model: {:.1} s, self-check worst {}", corner.name(), started.elapsed().as_secs_f64(), worst.describe());
            if let Some(reason) = library::verdict(&judged)? {
                left_out.push((name.clone(), reason));
                continue;
            }
            fragments.push((name.clone(), liberty::write_fragment(&predicted, &setup.header)?));
        }

        let sizes = setup.grid.sizes(flavour);
        let source = format!("{} (commit {})", path.display(), model.commit);
        let header = liberty::write_model_header(&setup.header, corner, flavour, &sizes, &source, extrapolation.as_deref())?;
        write_atomic(&corner_dir.join(format!("header_{}.lib", flavour.name())), &header)?;
        write_atomic(&corner_dir.join("end.lib"), liberty::library_end())?;
        write_atomic(&corner_dir.join(format!("self_check_{}.csv", flavour.name())), &report)?;
        for (name, fragment) in fragments {
            write_atomic(&corner_dir.join(format!("{name}.lib")), &fragment)?;
            remove_if_present(&corner_dir.join(format!("{name}.left_out")))?;
        }
        // the pending row that signoff needs for each cell left out
        for (name, reason) in left_out {
            let row = format!("{signoff}:liberty:{name}/{}/present  left out of the library from the model: {reason}", corner.name());
            remove_if_present(&corner_dir.join(format!("{name}.lib")))?;
            write_atomic(&corner_dir.join(format!("{name}.left_out")), &format!("{row}\n"))?;
            eprintln!("left out: {row}");
        }
    }
    Ok(())
}

/// A cell with a leakage state that its second solution does not confirm is left out of the
/// corner's library, and every other failure stops the command.
fn left_out_reason(error: anyhow::Error) -> Result<String> {
    match error.downcast_ref::<leakage::Unwitnessed>() {
        Some(disagreement) => Ok(disagreement.to_string()),
        None => Err(error),
    }
}

fn remove_if_present(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => Err(error).with_context(|| format!("removing {}", path.display())),
        _ => Ok(()),
    }
}

fn study_solver(corner: &Corner, cells: &[String], options: &[String], runs: &Path, whole_grid: bool, jobs: usize) -> Result<()> {
    struct Batch {
        cell: String,
        option: String,
        states: usize,
        list: Vec<ngspice::Job>,
    }

    // every input state, then the four corner entries of every arc state
    let mut batches = Vec::new();
    for (flavour, names) in flavour_of_all(cells)? {
        let mut setups = Vec::new();
        for option in options {
            let mut setup = Setup::new(corner.clone(), flavour, runs, jobs)?;
            setup.options = Some(if option == "default" { String::new() } else { option.clone() });
            setups.push((option, setup));
        }
        for name in &names {
            let prepared = characterise::prepare(&setups[0].1, name)?;
            let last_slew = *prepared.slews.last().context("empty slew index")?;
            let last_load = *prepared.loads.last().context("empty load index")?;
            let entries: Vec<(f64, f64)> = if whole_grid {
                characterise::grid_entries(&prepared)
            } else {
                vec![
                    (prepared.slews[0], prepared.loads[0]),
                    (prepared.slews[0], last_load),
                    (last_slew, prepared.loads[0]),
                    (last_slew, last_load),
                ]
            };
            for (option, setup) in &setups {
                let mut list = characterise::leakage_jobs(setup, &prepared)?;
                let states = list.len();
                for arc in &prepared.arcs {
                    for &(slew, load) in &entries {
                        list.push(characterise::arc_job(setup, &prepared, arc, slew, load)?.0);
                    }
                }
                batches.push(Batch { cell: name.clone(), option: option.to_string(), states, list });
            }
        }
    }

    // one pool for the whole study, so no cell waits on another's slowest run
    let folder = runs.join(corner.name());
    let all: Vec<ngspice::Job> = batches.iter().flat_map(|b| b.list.iter().cloned()).collect();
    let mut results = ngspice::run_all(&all, &folder, jobs).into_iter();

    println!("| cell | corner | options | .op runs | .op failed | transients | transients failed | CPU s per transient |");
    println!("|---|---|---|---|---|---|---|---|");
    let mut any_failed = false;
    for batch in &batches {
        let outcome: Vec<Result<ngspice::Values>> = results.by_ref().take(batch.list.len()).collect();
        let failed: Vec<usize> = (0..outcome.len()).filter(|&i| outcome[i].is_err()).collect();
        let op_failed = failed.iter().filter(|&&i| i < batch.states).count();
        let passed: Vec<ngspice::Job> = (batch.states..outcome.len())
            .filter(|&i| outcome[i].is_ok())
            .map(|i| batch.list[i].clone())
            .collect();
        let (cpu, _) = analysis_cost(&passed, &folder)?;
        println!(
            "| {} | {} | {} | {} | {op_failed} | {} | {} | {:.3} |",
            batch.cell,
            corner.name(),
            batch.option,
            batch.states,
            batch.list.len() - batch.states,
            failed.len() - op_failed,
            cpu / passed.len().max(1) as f64
        );
        for &i in &failed {
            eprintln!("  failed under {}: {}", batch.option, batch.list[i].name);
        }
        any_failed |= !failed.is_empty();
    }
    if any_failed {
        bail!("runs failed; they are listed above");
    }
    Ok(())
}

/// The grid of every cell as `shard lib` runs it, from the run cache where it was run before.
/// The CPU time is ngspice's own analysis time, taken when each run was made.
fn study_cost(corner: &Corner, cells: &[String], runs: &Path, jobs: usize) -> Result<()> {
    println!("| cell | corner | arc states | entries per state | transients | time points per transient | CPU s per transient |");
    println!("|---|---|---|---|---|---|---|");
    let (mut states, mut transients, mut seconds, mut all_points) = (0, 0, 0.0, 0);
    for (flavour, names) in flavour_of_all(cells)? {
        let setup = Setup::new(corner.clone(), flavour, runs, jobs)?;
        for name in &names {
            let prepared = characterise::prepare(&setup, name)?;
            let list: Vec<ngspice::Job> = characterise::grid_jobs(&setup, &prepared)?.into_iter().map(|(job, _)| job).collect();
            let results = ngspice::run_all(&list, runs, jobs);
            if let Some(error) = results.into_iter().find_map(|r| r.err()) {
                bail!("{name}: {error:#}");
            }
            let (cpu, points) = analysis_cost(&list, runs)?;
            let entries = characterise::grid_entries(&prepared).len();
            println!(
                "| {name} | {} | {} | {entries} | {} | {:.0} | {:.3} |",
                corner.name(),
                prepared.arcs.len(),
                list.len(),
                points as f64 / list.len() as f64,
                cpu / list.len() as f64
            );
            states += prepared.arcs.len();
            transients += list.len();
            seconds += cpu;
            all_points += points;
        }
    }
    println!(
        "| all | {} | {states} | {:.1} | {transients} | {:.0} | {:.3} |",
        corner.name(),
        transients as f64 / states.max(1) as f64,
        all_points as f64 / transients.max(1) as f64,
        seconds / transients.max(1) as f64
    );
    Ok(())
}

/// ngspice's own analysis time and time points of each run, summed; a run without either is an
/// error. A deck of two runs prints both for each, because `reset` starts ngspice's counts again.
fn analysis_cost(jobs: &[ngspice::Job], root: &Path) -> Result<(f64, u64)> {
    let version = ngspice::version()?;
    let (mut seconds, mut points) = (0.0, 0);
    for job in jobs {
        let output = root.join(ngspice::key(job, &version)?).join("ngspice.out");
        let (run_seconds, run_points) = run_cost(&kit::read_text(&output)?).with_context(|| output.display().to_string())?;
        seconds += run_seconds;
        points += run_points;
    }
    Ok((seconds, points))
}

fn run_cost(text: &str) -> Result<(f64, u64)> {
    let mut seconds = 0.0;
    let mut timed = 0;
    for value in text.lines().filter_map(|line| line.strip_prefix("Total analysis time (seconds) =")) {
        seconds += value.trim().parse::<f64>().with_context(|| format!("analysis time '{value}'"))?;
        timed += 1;
    }
    let mut points = 0;
    let mut runs = 0;
    for value in text.lines().filter_map(|line| line.strip_prefix("No. of Data Rows :")) {
        points += value.trim().parse::<u64>().with_context(|| format!("data rows '{value}'"))?;
        runs += 1;
    }
    if runs == 0 || timed != runs {
        bail!("{runs} runs printed data rows and {timed} an analysis time; each run must print both");
    }
    Ok((seconds, points))
}

/// Bound on the change of any delay or slew when the time-step limit is halved: 0.2 % or
/// 0.08 ps, changing over at 40 ps like the bound of 5 % or 2 ps, a tenth of the interpolation's
/// share. A relative bound alone cannot be met by a delay near zero (NAND2xp5_SL at 0.90 V,
/// -40 C, 492 ps and 0.36 fF reads 0.0726 ps, and 0.0771 ps at half the limit).
const HALVING_RELATIVE: f64 = 0.002;
const HALVING_ABSOLUTE_PS: f64 = 0.08;

/// largest change of a delay or slew between a run and its rerun at half the limit, as a
/// fraction of the bound, with the measure and both values
fn halving_change(full: &ngspice::Values, half: &ngspice::Values) -> Result<(f64, String)> {
    let mut worst = (0.0f64, String::new());
    for measure in ["delay_first", "delay_second", "slew_first", "slew_second"] {
        let (Some(a), Some(b)) = (full.get(measure), half.get(measure)) else {
            bail!("time-step comparison lacks {measure}");
        };
        let (a, b) = (a * 1e12, b * 1e12);
        if !(a.is_finite() && b.is_finite()) {
            bail!("time-step comparison of {measure}: {a} ps against {b} ps");
        }
        let ratio = (a - b).abs() / (HALVING_RELATIVE * b.abs()).max(HALVING_ABSOLUTE_PS);
        if ratio > worst.0 {
            worst = (ratio, format!("{measure} {a:.4} ps, halved {b:.4} ps"));
        }
    }
    Ok(worst)
}

/// largest change of rise_power or fall_power (fJ) between a run and its rerun at a quarter of
/// the limit, as a fraction of 5 % or the floor of the quarter run's value, with both values
fn energy_change(full: &Entry, quarter: &Entry, bound: &choice::Bound) -> Result<(f64, String)> {
    let mut worst = (0.0f64, String::new());
    for (table, a, b) in [("rise_power", full.energy_rise, quarter.energy_rise), ("fall_power", full.energy_fall, quarter.energy_fall)] {
        if !(a.is_finite() && b.is_finite()) {
            bail!("time-step comparison of {table}: {a} fJ against {b} fJ");
        }
        let ratio = (a - b).abs() / bound.allowed(b);
        if ratio > worst.0 {
            worst = (ratio, format!("{table} {a:.5} fJ, at a quarter {b:.5} fJ"));
        }
    }
    Ok(worst)
}

/// the worst comparison of one cell: ratio over the bound, the run with its values, the misses
#[derive(Default)]
struct Worst {
    ratio: f64,
    run: String,
    misses: usize,
    judged: usize,
}

impl Worst {
    /// a ratio that is not a number misses and stays the worst
    fn take(&mut self, (ratio, what): (f64, String), job: &str) {
        self.judged += 1;
        if !(ratio <= 1.0) {
            self.misses += 1;
        }
        if !self.ratio.is_nan() && !(ratio <= self.ratio) {
            self.ratio = ratio;
            self.run = format!("{job} ({what})");
        }
    }

    /// the worse of two, for the figures over every cell
    fn join(&mut self, other: &Worst) {
        if !self.ratio.is_nan() && !(other.ratio <= self.ratio) {
            self.ratio = other.ratio;
            self.run = other.run.clone();
        }
        self.misses += other.misses;
        self.judged += other.judged;
    }

    /// the ratio, refused where it cannot stand for what was judged
    fn verdict(&self, what: &str) -> Result<f64> {
        if self.judged == 0 {
            bail!("no {what} was judged");
        }
        if self.misses > 0 && !(self.ratio > 1.0) {
            bail!("{} {what} values miss, but the worst ratio {} is no number past 1", self.misses, self.ratio);
        }
        Ok(self.ratio)
    }
}

/// Each entry runs at the limit and at a quarter of it, and an entry of the timing axes also at
/// half. Delay and slew at half the limit are held to the halving bound, internal energy at a
/// quarter to 5 % or the flavour's floor.
fn study_timestep(corner: &Corner, cells: &[String], runs: &Path, whole_grid: bool, floors: &BTreeMap<Flavour, f64>, figures: bool, jobs: usize) -> Result<()> {
    struct Point {
        arc: usize,
        load: f64,
        timing: bool,
        full: Window,
        quarter: Window,
    }
    struct Batch {
        cell: String,
        prepared: characterise::Prepared,
        levels: characterise::StateLevels,
        bound: choice::Bound,
        arcs: usize,
        entries: usize,
        limits: Vec<f64>,
        points: Vec<Point>,
        list: Vec<ngspice::Job>,
    }

    // every cell's runs first, then one pool
    let mut batches = Vec::new();
    for (flavour, names) in flavour_of_all(cells)? {
        let setup = Setup::new(corner.clone(), flavour, runs, jobs)?;
        let floor = *floors.get(&flavour).with_context(|| format!("no internal-energy floor of flavour {}", flavour.name()))?;
        let bound = choice::Bound::energy(floor)?;
        for name in &names {
            let prepared = characterise::prepare(&setup, name)?;
            let levels = characterise::first_levels(&setup, &prepared)?;
            let first_slew = prepared.slews[0];
            let last_slew = *prepared.slews.last().context("empty slew index")?;
            let first_load = prepared.loads[0];
            let last_load = *prepared.loads.last().context("empty load index")?;
            let entries: Vec<(f64, f64)> = if whole_grid {
                characterise::grid_entries(&prepared)
            } else {
                vec![(first_slew, first_load), (last_slew, first_load), (first_slew, last_load), (last_slew, last_load)]
            };
            let mut list = Vec::new();
            let mut limits = Vec::new();
            let mut points = Vec::new();
            for (a, arc) in prepared.arcs.iter().enumerate() {
                for &(slew, load) in &entries {
                    let timing = prepared.slews.contains(&slew) && prepared.loads.contains(&load);
                    let (job, full) = characterise::arc_job(&setup, &prepared, arc, slew, load)?;
                    let (quarter_job, quarter) = characterise::arc_job_refined(&setup, &prepared, arc, slew, load, 2)?;
                    limits.push(full.t_max);
                    list.push(job.clone());
                    if timing {
                        let (halved, _) = characterise::arc_job_refined(&setup, &prepared, arc, slew, load, 1)?;
                        list.push(ngspice::Job { name: format!("{} at half the time-step limit", job.name), ..halved });
                    }
                    list.push(ngspice::Job { name: format!("{} at a quarter of the time-step limit", job.name), ..quarter_job });
                    points.push(Point { arc: a, load, timing, full, quarter });
                }
            }
            let arcs = prepared.arcs.len();
            batches.push(Batch { cell: name.clone(), prepared, levels, bound, arcs, entries: entries.len(), limits, points, list });
        }
    }
    let all: Vec<ngspice::Job> = batches.iter().flat_map(|b| b.list.iter().cloned()).collect();
    let mut results = ngspice::run_all(&all, runs, jobs).into_iter();

    let mut halving_all = Worst::default();
    let mut energy_all = Worst::default();
    let mut failed = 0;
    let vdd = corner.vdd;
    if corner.name() != Corner::REFERENCE.name() {
        println!("internal energy over 5 % or the floors measured at {}", Corner::REFERENCE.name());
    }
    println!("| cell | corner | arc states | entries | limits ps | delay and slew over bound | worst halved run | energy over bound | energy misses | worst quarter run |");
    println!("|---|---|---|---|---|---|---|---|---|---|");
    for batch in &batches {
        let outcome: Vec<Result<ngspice::Values>> = results.by_ref().take(batch.list.len()).collect();
        let mut halving = Worst::default();
        let mut energy = Worst::default();
        let mut next = 0;
        for point in &batch.points {
            let take = if point.timing { 3 } else { 2 };
            let (values, jobs) = (&outcome[next..next + take], &batch.list[next..next + take]);
            next += take;
            let failures: Vec<String> = values.iter().zip(jobs).filter_map(|(v, job)| v.as_ref().err().map(|e| format!("{}: {e:#}", job.name))).collect();
            if !failures.is_empty() {
                for failure in &failures {
                    eprintln!("  {failure}");
                }
                failed += failures.len();
                continue;
            }
            let values: Vec<&ngspice::Values> = values.iter().filter_map(|v| v.as_ref().ok()).collect();
            let (full, quarter) = (values[0], values[take - 1]);
            if point.timing {
                let change = halving_change(full, values[1])?;
                if change.0 > 1.0 {
                    eprintln!("  {}: {:.3} of the halving bound ({})", jobs[0].name, change.0, change.1);
                }
                halving.take(change, &jobs[0].name);
            }
            let arc = &batch.prepared.arcs[point.arc];
            let read = |values: &ngspice::Values, job: &ngspice::Job, window: &Window| {
                characterise::state_entry(&batch.prepared, &batch.levels, arc, values, &job.name, window, point.load, vdd)
            };
            let change = energy_change(&read(full, &jobs[0], &point.full)?, &read(quarter, &jobs[take - 1], &point.quarter)?, &batch.bound)?;
            if change.0 > 1.0 {
                eprintln!("  {}: {:.3} of 5 % or the floor ({})", jobs[0].name, change.0, change.1);
            }
            energy.take(change, &jobs[0].name);
        }
        let least = batch.limits.iter().copied().fold(f64::INFINITY, f64::min);
        let most = batch.limits.iter().copied().fold(0.0, f64::max);
        println!(
            "| {} | {} | {} | {} | {least:.3} to {most:.3} | {:.4} | {} | {:.4} | {} | {} |",
            batch.cell,
            corner.name(),
            batch.arcs,
            batch.entries,
            halving.ratio,
            halving.run,
            energy.ratio,
            energy.misses,
            energy.run
        );
        halving_all.join(&halving);
        energy_all.join(&energy);
    }
    if failed > 0 {
        bail!("{failed} time-step runs failed");
    }
    let halving_ratio = halving_all.verdict("delay or slew")?;
    let energy_ratio = energy_all.verdict("internal energy")?;
    if figures {
        println!("halving_ratio = {halving_ratio:.4}");
        println!("energy_ratio = {energy_ratio:.4}");
        println!("energy_misses = {}", energy_all.misses);
        return Ok(());
    }
    if !(halving_ratio <= 1.0) {
        bail!(
            "halving the time-step limit moved a delay or slew by {halving_ratio:.3} times the bound of {:.1} % or {HALVING_ABSOLUTE_PS} ps",
            HALVING_RELATIVE * 100.0
        );
    }
    if !(energy_ratio <= 1.0) {
        bail!("a quarter of the time-step limit moved internal energy by {energy_ratio:.3} times 5 % or the floor, at {} entries", energy_all.misses);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_an_unconfirmed_leakage_state_leaves_a_cell_out() {
        let disagreement = leakage::Unwitnessed {
            cell: "AOI22xp5_ASAP7_75t_R".to_string(),
            corner: "tt_0p90v_m40c".to_string(),
            states: vec!["A1=1,A2=1,B2=1,B1=1: the two solutions disagree".to_string()],
        };
        let reason = left_out_reason(anyhow::Error::new(disagreement).context("characterising")).unwrap();
        assert!(reason.starts_with("AOI22xp5_ASAP7_75t_R at tt_0p90v_m40c: the second leakage solution does not confirm A1=1,A2=1,B2=1,B1=1"), "{reason}");
        assert!(reason.contains("A1=1,A2=1,B2=1,B1=1"), "{reason}");
        let failed_run = anyhow::anyhow!("build/runs/x/deck.sp failed: timestep too small");
        assert!(left_out_reason(failed_run).is_err());
    }

    #[test]
    fn removing_an_absent_file_is_no_error() {
        let folder = std::env::temp_dir().join(format!("shard-remove-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("X.left_out");
        remove_if_present(&path).unwrap();
        std::fs::write(&path, "x").unwrap();
        remove_if_present(&path).unwrap();
        assert!(!path.exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn corners_as_supply_and_temperature() {
        let corner = parse_corner("0.35/-40").unwrap();
        assert_eq!((corner.vdd, corner.temp), (0.35, -40.0));
        for garbled in ["0.35", "0.35/x", "/25", "0.35/-40/1"] {
            assert!(parse_corner(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn globs() {
        assert!(glob_match("INVx*_ASAP7_75t_R", "INVx1_ASAP7_75t_R"));
        assert!(glob_match("*_SL", "AOI22xp5_ASAP7_75t_SL"));
        assert!(!glob_match("*_L", "AOI22xp5_ASAP7_75t_SL"));
        assert!(glob_match("A*22*_R", "AOI22xp5_ASAP7_75t_R"));
        assert!(!glob_match("INV*", "BUFx2_ASAP7_75t_R"));
    }

    #[test]
    fn cell_lists() {
        assert_eq!(resolve_cells("A_ASAP7_75t_R, B_ASAP7_75t_L").unwrap(), vec!["A_ASAP7_75t_R", "B_ASAP7_75t_L"]);
        assert_eq!(resolve_cells("tests/cases/ci_cells.txt").unwrap().len(), 7);
        assert!(resolve_cells("tests/cases/nokit.txt").is_err());
        assert!(resolve_cells(" , ").is_err());
        assert!(resolve_cells("nokit*").is_err());
    }

    #[test]
    fn run_cost_counts_both_runs() {
        let text = "No. of Data Rows : 548\nTotal analysis time (seconds) = 0.25\nx = 1\nNo. of Data Rows : 500\nTotal analysis time (seconds) = 0.125\n";
        assert_eq!(run_cost(text).unwrap(), (0.375, 1048));
        assert_eq!(run_cost("No. of Data Rows : 1044\nTotal analysis time (seconds) = 0.09\n").unwrap(), (0.09, 1044));
        assert!(run_cost("Total analysis time (seconds) = 0.1\n").is_err());
        assert!(run_cost("No. of Data Rows : 548\n").is_err());
        assert!(run_cost("No. of Data Rows : many\nTotal analysis time (seconds) = 0.1\n").is_err());
        assert!(run_cost("No. of Data Rows : 5\nTotal analysis time (seconds) = soon\n").is_err());
        assert!(run_cost("No. of Data Rows : 5.5\nTotal analysis time (seconds) = 0.1\n").is_err());
        // a second run that printed rows but no time
        assert!(run_cost("No. of Data Rows : 5\nTotal analysis time (seconds) = 0.1\nNo. of Data Rows : 6\n").is_err());
    }

    fn measured(delay_ps: f64) -> ngspice::Values {
        ["delay_first", "delay_second", "slew_first", "slew_second"]
            .iter()
            .map(|m| (m.to_string(), delay_ps * 1e-12))
            .collect()
    }

    #[test]
    fn halving_bound() {
        // relative above 40 ps, either sign of the change
        let inside = halving_change(&measured(100.0 * (1.0 + 0.99 * HALVING_RELATIVE)), &measured(100.0)).unwrap().0;
        let outside = halving_change(&measured(100.0 * (1.0 - 1.01 * HALVING_RELATIVE)), &measured(100.0)).unwrap().0;
        assert!(inside <= 1.0 && outside > 1.0, "{inside} {outside}");

        // absolute below 40 ps, also for a negative delay
        assert!(halving_change(&measured(10.079), &measured(10.0)).unwrap().0 <= 1.0);
        assert!(halving_change(&measured(10.081), &measured(10.0)).unwrap().0 > 1.0);
        assert!(halving_change(&measured(-0.5), &measured(-0.579)).unwrap().0 <= 1.0);
        assert!(halving_change(&measured(-0.5), &measured(-0.581)).unwrap().0 > 1.0);

        // the worst of four measures, whichever holds it
        let mut one = measured(100.0);
        one.insert("slew_second".into(), 101e-12);
        let (ratio, what) = halving_change(&one, &measured(100.0)).unwrap();
        assert!((ratio - 5.0).abs() < 1e-6 && what.starts_with("slew_second"), "{ratio} {what}");
        let (ratio, _) = halving_change(&measured(100.0), &one).unwrap();
        assert!((ratio - 1.0 / 0.202).abs() < 1e-6, "{ratio}");

        let mut partial = measured(1.0);
        partial.remove("slew_second");
        assert!(halving_change(&partial, &measured(1.0)).is_err());
        assert!(halving_change(&measured(1.0), &partial).is_err());
        let mut garbled = measured(1.0);
        garbled.insert("delay_first".into(), f64::NAN);
        assert!(halving_change(&garbled, &measured(1.0)).is_err());
        assert!(halving_change(&measured(1.0), &garbled).is_err());
    }

    fn energies(rise: f64, fall: f64) -> Entry {
        Entry { delay_rise: 0.0, delay_fall: 0.0, slew_rise: 0.0, slew_fall: 0.0, energy_rise: rise, energy_fall: fall, pin_rise: 0.0, pin_fall: 0.0 }
    }

    #[test]
    fn energy_bound_of_the_quarter_run() {
        let bound = choice::Bound::energy(0.001).unwrap();
        // 5 % of the quarter run's value, either sign of the change
        let inside = energy_change(&energies(0.8 * 1.0499, 0.5), &energies(0.8, 0.5), &bound).unwrap().0;
        let outside = energy_change(&energies(0.8 * 0.9499, 0.5), &energies(0.8, 0.5), &bound).unwrap().0;
        assert!(inside <= 1.0 && outside > 1.0, "{inside} {outside}");
        // the floor near zero, for a negative energy too
        assert!(energy_change(&energies(0.5, -0.00199), &energies(0.5, -0.0010), &bound).unwrap().0 <= 1.0);
        assert!(energy_change(&energies(0.5, -0.00201), &energies(0.5, -0.0010), &bound).unwrap().0 > 1.0);
        // BUFx4_R at 40 ps and 184.32 fF at twice the rule, by the trapezoids of i(vdd)
        let (ratio, what) = energy_change(&energies(0.84182, 0.1), &energies(0.79212, 0.1), &bound).unwrap();
        assert!((ratio - 0.0497 / (0.05 * 0.79212)).abs() < 1e-3 && what.starts_with("rise_power"), "{ratio} {what}");
    }

    #[test]
    fn energy_change_takes_the_worse_table() {
        let bound = choice::Bound::energy(0.001).unwrap();
        let (ratio, what) = energy_change(&energies(1.0, 1.1), &energies(1.0, 1.0), &bound).unwrap();
        assert!((ratio - 2.0).abs() < 1e-9 && what.starts_with("fall_power"), "{ratio} {what}");
        let (ratio, what) = energy_change(&energies(1.1, 1.0), &energies(1.0, 1.0), &bound).unwrap();
        assert!((ratio - 2.0).abs() < 1e-9 && what.starts_with("rise_power"), "{ratio} {what}");
        for garbled in [f64::NAN, f64::INFINITY] {
            assert!(energy_change(&energies(garbled, 1.0), &energies(1.0, 1.0), &bound).is_err());
            assert!(energy_change(&energies(1.0, 1.0), &energies(1.0, garbled), &bound).is_err());
        }
    }

    #[test]
    fn worst_comparison_in_either_order() {
        for order in [[0.5, 1.0001], [1.0001, 0.5]] {
            let mut worst = Worst::default();
            for ratio in order {
                worst.take((ratio, format!("value {ratio}")), "run");
            }
            assert!((worst.ratio - 1.0001).abs() < 1e-12 && worst.misses == 1 && worst.run == "run (value 1.0001)", "{} {}", worst.ratio, worst.run);
            assert!((worst.verdict("energy").unwrap() - 1.0001).abs() < 1e-12);
        }
        let mut exact = Worst::default();
        exact.take((1.0, "a".into()), "run");
        assert_eq!(exact.misses, 0);

        // a ratio that is not a number misses and stays the worst, first or last
        for order in [[f64::NAN, 0.5], [0.5, f64::NAN]] {
            let mut worst = Worst::default();
            for ratio in order {
                worst.take((ratio, "x".into()), "run");
            }
            assert!(worst.ratio.is_nan() && worst.misses == 1);
            assert!(worst.verdict("energy").is_err());
        }

        // the worse cell over all, in either order
        let cell = |ratio: f64, name: &str| {
            let mut worst = Worst::default();
            worst.take((ratio, name.to_string()), name);
            worst
        };
        for (first, second) in [(cell(0.3, "a"), cell(0.7, "b")), (cell(0.7, "b"), cell(0.3, "a"))] {
            let mut all = Worst::default();
            all.join(&first);
            all.join(&second);
            assert!((all.ratio - 0.7).abs() < 1e-12 && all.run.starts_with('b') && all.judged == 2);
        }
        let mut all = cell(f64::NAN, "a");
        all.join(&cell(0.7, "b"));
        assert!(all.ratio.is_nan() && all.verdict("energy").is_err());

        // nothing judged, or misses that the ratio does not show, is no verdict
        assert!(Worst::default().verdict("energy").is_err());
        let inconsistent = Worst { ratio: 0.5, run: String::new(), misses: 1, judged: 2 };
        assert!(inconsistent.verdict("energy").is_err());
    }
}
