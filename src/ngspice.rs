use std::collections::{BTreeMap, BTreeSet};
use std::fs::{self, File};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::{Condvar, Mutex};

use anyhow::{Context, Result, anyhow, bail};
use nom::branch::alt;
use nom::bytes::complete::{tag, tag_no_case, take_till1, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::{opt, recognize};
use nom::sequence::delimited;
use nom::{IResult, Parser};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

/// plausibility of one measure: |value - expected| must not exceed 10 % of swing
#[derive(Clone, Debug, PartialEq)]
pub struct Rail {
    pub measure: String,
    pub expected: f64,
    pub swing: f64,
}

#[derive(Clone, Debug)]
pub struct Job {
    /// label for messages
    pub name: String,
    /// full deck text, title line first
    pub deck: String,
    /// written beside the deck as cell.sp
    pub netlist: String,
    pub model: PathBuf,
    pub osdi: PathBuf,
    /// every name that must come back with a number
    pub measures: Vec<String>,
    pub rails: Vec<Rail>,
}

pub type Values = BTreeMap<String, f64>;

/// names the ngspice binary to run instead of the one found on PATH
pub const PROGRAM_VARIABLE: &str = "SHARD_NGSPICE";

const RAIL_FRACTION: f64 = 0.1;
const LISTED_LINES: usize = 20;

fn program() -> PathBuf {
    std::env::var_os(PROGRAM_VARIABLE)
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("ngspice"))
}

fn cannot_start(program: &Path, error: &std::io::Error) -> String {
    format!(
        "cannot run ngspice ({}): {error}; install ngspice or set ${PROGRAM_VARIABLE}",
        program.display()
    )
}

pub fn version() -> Result<String> {
    let program = program();
    let output = Command::new(&program)
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .map_err(|error| anyhow!(cannot_start(&program, &error)))?;
    if !output.status.success() {
        bail!("ngspice -v ({}) exited with {}", program.display(), output.status);
    }
    let text = String::from_utf8_lossy(&output.stdout);
    text.lines()
        .find_map(|line| version_line(line).ok().map(|(_, version)| version.to_string()))
        .ok_or_else(|| {
            anyhow!(
                "ngspice -v ({}) printed no line such as '** ngspice-45 : Circuit level simulation program'",
                program.display()
            )
        })
}

fn version_line(line: &str) -> IResult<&str, &str> {
    let (rest, _) = (tag("**"), space0).parse(line)?;
    recognize((
        tag("ngspice-"),
        take_while1(|c: char| c.is_ascii_alphanumeric() || c == '.' || c == '+'),
    ))
    .parse(rest)
}

fn spiceinit(job: &Job) -> Result<String> {
    let osdi = std::path::absolute(&job.osdi)
        .with_context(|| format!("{}: resolving OSDI path {}", job.name, job.osdi.display()))?;

    // ngspice's osdi command takes the path unquoted and keeps any quotes as part of the name
    let text = osdi
        .to_str()
        .filter(|text| !text.chars().any(char::is_whitespace))
        .ok_or_else(|| {
            anyhow!(
                "{}: OSDI path {} must be UTF-8 without spaces to be named in .spiceinit",
                job.name,
                osdi.display()
            )
        })?;

    // ngspice otherwise starts two threads per run, which oversubscribes the cores under run_all
    Ok(format!("set num_threads=1\nosdi {text}\n"))
}

fn include_line(line: &str) -> IResult<&str, &str> {
    let keyword = alt((tag_no_case(".include"), tag_no_case(".inc"), tag_no_case(".lib")));
    let quoted = alt((
        delimited(char('"'), take_till1(|c| c == '"'), char('"')),
        delimited(char('\''), take_till1(|c| c == '\''), char('\'')),
    ));
    let bare = take_till1(|c: char| c.is_whitespace());
    (space0, keyword, space1, alt((quoted, bare)))
        .map(|(_, _, _, path)| path)
        .parse(line)
}

fn included(line: &str) -> Option<&str> {
    include_line(line).ok().map(|(_, path)| path)
}

/// the key must cover every file ngspice reads, so a deck may include only cell.sp and the model card
fn check_includes(job: &Job) -> Result<()> {
    let model = std::path::absolute(&job.model)
        .with_context(|| format!("{}: resolving model path {}", job.name, job.model.display()))?;
    for (index, line) in job.deck.lines().enumerate().skip(1) {
        if let Some(path) = included(line)
            && path != "cell.sp"
            && Path::new(path) != model
        {
            bail!(
                "{}: deck.sp line {}: includes {path}, which the cache key does not cover \
                 (only cell.sp and the model card {} may be included)",
                job.name,
                index + 1,
                model.display()
            );
        }
    }
    for (index, line) in job.netlist.lines().enumerate() {
        if let Some(path) = included(line) {
            bail!(
                "{}: cell.sp line {}: includes {path}, which the cache key does not cover",
                job.name,
                index + 1
            );
        }
    }
    Ok(())
}

pub fn key(job: &Job, version: &str) -> Result<String> {
    check_includes(job)?;
    let spiceinit = spiceinit(job)?;
    let model = fs::read(&job.model)
        .with_context(|| format!("{}: reading model card {}", job.name, job.model.display()))?;
    let osdi = fs::read(&job.osdi)
        .with_context(|| format!("{}: reading OSDI library {}", job.name, job.osdi.display()))?;

    let parts: [(&str, &[u8]); 6] = [
        ("deck.sp", job.deck.as_bytes()),
        ("cell.sp", job.netlist.as_bytes()),
        (".spiceinit", spiceinit.as_bytes()),
        ("model", &model),
        ("osdi", &osdi),
        ("version", version.as_bytes()),
    ];
    let mut hasher = Sha256::new();
    for (label, bytes) in parts {
        hasher.update(label.as_bytes());
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(bytes);
    }
    Ok(hasher.finalize().iter().take(12).map(|byte| format!("{byte:02x}")).collect())
}

#[derive(Clone, Debug, PartialEq)]
enum Printed {
    Number(f64),
    Failed,
    Garbled(String),
}

/// a value as printed, with the file and line it came from
type Sighting = (Printed, String);

#[derive(Debug, Default)]
struct Report {
    /// lower-case name to every value printed under it
    printed: BTreeMap<String, Vec<Sighting>>,
    /// lower-case names of measures that ngspice declared failed
    failed: BTreeSet<String>,
    alarms: Vec<String>,
}

impl std::fmt::Display for Printed {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Printed::Number(value) => write!(formatter, "{value:e}"),
            Printed::Failed => write!(formatter, "failed"),
            Printed::Garbled(text) => write!(formatter, "{text}"),
        }
    }
}

fn printed_line(line: &str) -> IResult<&str, (&str, &str)> {
    let name = take_while1(|c: char| !c.is_whitespace() && c != '=');
    let value = take_till1(|c: char| c.is_whitespace());
    (space0, name, space0, char('='), space0, value)
        .map(|(_, name, _, _, _, value)| (name, value))
        .parse(line)
}

fn word(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace() || c == ':').parse(input)
}

/// `Error: measure  tpd  trig(TARG) : out of interval` and `Error: measure  tpd failed:`
fn measure_error(line: &str) -> IResult<&str, &str> {
    (space0, tag("Error: measure"), space1, word)
        .map(|(_, _, _, name)| name)
        .parse(line)
}

/// `.measure tran tpd trig ... failed!` in batch mode, ` meas tran tpd ... failed!` in a control block
fn measure_echo(line: &str) -> IResult<&str, &str> {
    (
        space0,
        opt(char('.')),
        tag_no_case("meas"),
        opt(tag_no_case("ure")),
        space1,
        word,
        space1,
        word,
    )
        .map(|(_, _, _, _, _, _, _, name)| name)
        .parse(line)
}

fn printed_value(text: &str) -> Printed {
    if text.eq_ignore_ascii_case("failed") {
        return Printed::Failed;
    }
    match text.parse::<f64>() {
        Ok(value) => Printed::Number(value),
        Err(_) => Printed::Garbled(text.to_string()),
    }
}

const ALARMS: [&str; 17] = [
    "error",
    "timestep too small",
    "no convergence",
    "aborted",
    "interrupted",
    "failed!",
    "ignored",
    "unknown",
    "can't find",
    "cannot",
    "could not",
    "couldn't",
    "unable to",
    "undefined",
    "not available",
    "no such command",
    "no simulations run",
];

/// the kit's model cards carry BSIM-CMG parameters that the OSDI model does not know,
/// and ngspice drops each with this warning
fn benign(line: &str) -> bool {
    let line = line.trim();
    line.starts_with("unrecognized parameter (") && line.ends_with(") - ignored")
}

fn alarming(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    !benign(line) && ALARMS.iter().any(|alarm| lower.contains(alarm))
}

fn read_report(stdout: &str, stderr: &str) -> Report {
    let mut report = Report::default();
    for (file, text) in [("ngspice.err", stderr), ("ngspice.out", stdout)] {
        let mut wants_context = false;
        for (index, line) in text.lines().enumerate() {
            let place = format!("{file}:{}", index + 1);

            if let Ok((_, name)) = measure_error(line) {
                report.failed.insert(name.to_lowercase());
            } else if line.trim_end().ends_with("failed!")
                && let Ok((_, name)) = measure_echo(line)
            {
                report.failed.insert(name.to_lowercase());
            }

            let stdout = file == "ngspice.out";
            if stdout && line.starts_with("Circuit: ") {
                wants_context = false;
                continue;
            }
            if let Some((name, value)) = printed_line(line).ok().filter(|_| stdout).map(|(_, found)| found) {
                let value = printed_value(value);
                if value == Printed::Failed {
                    report.alarms.push(format!("{place}: {}", line.trim()));
                }
                report.printed.entry(name.to_lowercase()).or_default().push((value, place));
                wants_context = false;
                continue;
            }
            // ngspice names the culprit on the line after `Error on line 4 or its substitute:`
            let alarm = alarming(line);
            if alarm || (wants_context && !line.trim().is_empty()) {
                report.alarms.push(format!("{place}: {}", line.trim()));
            }
            wants_context = alarm && line.trim_end().ends_with(':');
        }
    }
    report
}

fn wanted(job: &Job) -> Vec<&str> {
    let mut names: Vec<&str> = Vec::new();
    for name in job.measures.iter().chain(job.rails.iter().map(|rail| &rail.measure)) {
        if !names.iter().any(|known| known.eq_ignore_ascii_case(name)) {
            names.push(name);
        }
    }
    names
}

fn agree(first: f64, second: f64) -> bool {
    (first - second).abs() <= 1e-5 * first.abs().max(second.abs())
}

fn rail_problem(rail: &Rail, value: f64) -> Option<String> {
    if !(rail.swing.is_finite() && rail.swing > 0.0 && rail.expected.is_finite()) {
        return Some(format!(
            "rail of {} expects {} with swing {}; both must be finite and the swing positive",
            rail.measure, rail.expected, rail.swing
        ));
    }
    let distance = (value - rail.expected).abs();
    let limit = RAIL_FRACTION * rail.swing;
    if distance > limit {
        return Some(format!(
            "{} = {value:e} lies {distance:e} from its rail {:e}, more than 10 % of the {:e} swing",
            rail.measure, rail.expected, rail.swing
        ));
    }
    None
}

fn select(job: &Job, report: &Report) -> std::result::Result<Values, Vec<String>> {
    let mut problems = Vec::new();
    let mut values = Values::new();
    for name in wanted(job) {
        let lower = name.to_lowercase();
        if report.failed.contains(&lower) {
            problems.push(format!("measure {name} failed"));
            continue;
        }
        let Some(((first, place), others)) = report.printed.get(&lower).and_then(|seen| seen.split_first()) else {
            problems.push(format!("measure {name} is missing from the output"));
            continue;
        };
        let value = match first {
            Printed::Number(value) if value.is_finite() => *value,
            Printed::Number(value) => {
                problems.push(format!("{place}: measure {name} is not a finite number ({value})"));
                continue;
            }
            Printed::Garbled(text) => {
                problems.push(format!("{place}: measure {name} is not a number ({text})"));
                continue;
            }
            Printed::Failed => {
                problems.push(format!("{place}: measure {name} failed"));
                continue;
            }
        };
        let mut consistent = true;
        for (other, other_place) in others {
            if !matches!(other, Printed::Number(second) if agree(value, *second)) {
                problems.push(format!(
                    "measure {name} is printed as {value:e} at {place} but as {other} at {other_place}"
                ));
                consistent = false;
            }
        }
        if consistent {
            values.insert(name.to_string(), value);
        }
    }

    for rail in &job.rails {
        let value = values
            .iter()
            .find(|(name, _)| name.eq_ignore_ascii_case(&rail.measure))
            .map(|(_, value)| *value);
        if let Some(problem) = value.and_then(|value| rail_problem(rail, value)) {
            problems.push(problem);
        }
    }

    if problems.is_empty() { Ok(values) } else { Err(problems) }
}

fn failure(deck: &Path, job: &Job, problems: &[String]) -> anyhow::Error {
    anyhow!("{} ({}) failed:\n  {}", deck.display(), job.name, problems.join("\n  "))
}

/// result.json keeps each value as text, because serde_json's default float parser can land
/// one ulp away and a cached value must equal the fresh one
#[derive(Serialize, Deserialize)]
struct Record {
    job: String,
    values: BTreeMap<String, String>,
}

fn store(folder: &Path, job: &Job, values: &Values) -> Result<()> {
    let record = Record {
        job: job.name.clone(),
        values: values.iter().map(|(name, value)| (name.to_lowercase(), format!("{value:e}"))).collect(),
    };
    let text = serde_json::to_string_pretty(&record)?;
    let temporary = folder.join("result.json.tmp");
    let mut file = File::create(&temporary).with_context(|| format!("creating {}", temporary.display()))?;
    file.write_all(text.as_bytes())
        .and_then(|_| file.sync_all())
        .with_context(|| format!("writing {}", temporary.display()))?;
    let result = folder.join("result.json");
    fs::rename(&temporary, &result).with_context(|| format!("renaming {} to {}", temporary.display(), result.display()))
}

/// the cached values as a report, or None when the record lacks a wanted measure
fn recall(job: &Job, result: &Path) -> Result<Option<Report>> {
    let text = fs::read_to_string(result).with_context(|| format!("reading {}", result.display()))?;
    let record: Record =
        serde_json::from_str(&text).with_context(|| format!("{}: not a result record", result.display()))?;
    let mut report = Report::default();
    for (name, text) in &record.values {
        let value = text
            .parse::<f64>()
            .with_context(|| format!("{}: value of {name} is not a number ({text})", result.display()))?;
        report.printed.insert(name.to_lowercase(), vec![(Printed::Number(value), "result.json".to_string())]);
    }
    let complete = wanted(job).iter().all(|name| report.printed.contains_key(&name.to_lowercase()));
    Ok(complete.then_some(report))
}

static BUSY: Mutex<BTreeSet<PathBuf>> = Mutex::new(BTreeSet::new());
static FREED: Condvar = Condvar::new();

/// holds a run folder so that equal jobs in one pool run once and then share the cache
struct Claim(PathBuf);

impl Claim {
    fn take(folder: &Path) -> Claim {
        let mut busy = BUSY.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        while busy.contains(folder) {
            busy = FREED.wait(busy).unwrap_or_else(|poisoned| poisoned.into_inner());
        }
        busy.insert(folder.to_path_buf());
        Claim(folder.to_path_buf())
    }
}

impl Drop for Claim {
    fn drop(&mut self) {
        BUSY.lock().unwrap_or_else(|poisoned| poisoned.into_inner()).remove(&self.0);
        FREED.notify_all();
    }
}

fn write(path: &Path, text: &str) -> Result<()> {
    fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

/// The lock file of a run folder, shared by one key in 4096. Another process that runs the same
/// job into the same cache waits on it: two `shard` commands at one corner once ran a deck into
/// one folder together, and one read the other's half-written output as measures missing.
pub fn lock_path(root: &Path, key: &str) -> PathBuf {
    root.join("locks").join(&key[..3.min(key.len())])
}

fn lock(root: &Path, key: &str) -> Result<File> {
    let path = lock_path(root, key);
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    let file = File::options().create(true).truncate(false).write(true).open(&path).with_context(|| format!("opening {}", path.display()))?;
    file.lock().with_context(|| format!("locking {}", path.display()))?;
    Ok(file)
}

/// the deck of a job's run folder under `root`, for messages
pub fn deck_path(job: &Job, root: &Path, version: &str) -> Result<PathBuf> {
    Ok(root.join(key(job, version)?).join("deck.sp"))
}

pub fn run(job: &Job, root: &Path, version: &str) -> Result<Values> {
    let key = key(job, version)?;
    let folder = root.join(&key);
    let deck = folder.join("deck.sp");
    let _claim = Claim::take(&folder);
    let _lock = lock(root, &key)?;

    let result = folder.join("result.json");
    if result.exists()
        && let Some(report) = recall(job, &result)?
    {
        return select(job, &report).map_err(|problems| failure(&deck, job, &problems));
    }

    // leftovers of a crashed or failed run
    if folder.exists() {
        fs::remove_dir_all(&folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    write(&deck, &job.deck)?;
    write(&folder.join("cell.sp"), &job.netlist)?;
    write(&folder.join(".spiceinit"), &spiceinit(job)?)?;

    let stdout_path = folder.join("ngspice.out");
    let stderr_path = folder.join("ngspice.err");
    let stdout_file = File::create(&stdout_path).with_context(|| format!("creating {}", stdout_path.display()))?;
    let stderr_file = File::create(&stderr_path).with_context(|| format!("creating {}", stderr_path.display()))?;
    let program = program();
    let status = Command::new(&program)
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .stdin(Stdio::null())
        .stdout(stdout_file)
        .stderr(stderr_file)
        .status()
        .map_err(|error| failure(&deck, job, &[cannot_start(&program, &error)]))?;

    let stdout = fs::read(&stdout_path).with_context(|| format!("reading {}", stdout_path.display()))?;
    let stderr = fs::read(&stderr_path).with_context(|| format!("reading {}", stderr_path.display()))?;
    let report = read_report(&String::from_utf8_lossy(&stdout), &String::from_utf8_lossy(&stderr));

    let mut problems = Vec::new();
    if !status.success() {
        problems.push(format!("ngspice exited with {status}"));
    }
    problems.extend(report.alarms.iter().take(LISTED_LINES).cloned());
    if report.alarms.len() > LISTED_LINES {
        problems.push(format!("and {} more alarming lines", report.alarms.len() - LISTED_LINES));
    }
    match select(job, &report) {
        Ok(values) if problems.is_empty() => {
            store(&folder, job, &values)?;
            Ok(values)
        }
        Ok(_) => Err(failure(&deck, job, &problems)),
        Err(more) => {
            problems.extend(more);
            Err(failure(&deck, job, &problems))
        }
    }
}

pub fn run_all(jobs: &[Job], root: &Path, threads: usize) -> Vec<Result<Values>> {
    let everyone = |message: String| -> Vec<Result<Values>> {
        jobs.iter().map(|job| Err(anyhow!("{}: {message}", job.name))).collect()
    };
    if threads == 0 {
        return everyone("run_all needs at least one thread".to_string());
    }
    let version = match version() {
        Ok(version) => version,
        Err(error) => return everyone(format!("{error:#}")),
    };
    let pool = match rayon::ThreadPoolBuilder::new().num_threads(threads).build() {
        Ok(pool) => pool,
        Err(error) => return everyone(format!("cannot start {threads} threads: {error}")),
    };
    pool.install(|| jobs.par_iter().map(|job| run(job, root, &version)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(measures: &[&str], rails: Vec<Rail>) -> Job {
        Job {
            name: "INVx1_ASAP7_75t_R A s20 c2.88".to_string(),
            deck: "title\n".to_string(),
            netlist: String::new(),
            model: PathBuf::from("/nokit/model.pm"),
            osdi: PathBuf::from("/nokit/bsimcmg.osdi"),
            measures: measures.iter().map(|name| name.to_string()).collect(),
            rails,
        }
    }

    fn rail(measure: &str, expected: f64, swing: f64) -> Rail {
        Rail { measure: measure.to_string(), expected, swing }
    }

    const BATCH_OK: &str = "\
Circuit: rc step
No. of Data Rows : 1014
  Measurements for Transient Analysis

tpd                 =  6.931090e-10 targ=  1.698109e-09 trig=  1.005000e-09
vfin                =  9.996629e-01
Stack = 0 bytes.
";

    #[test]
    fn batch_measures_are_read() {
        let report = read_report(BATCH_OK, "");
        let values = select(&job(&["tpd", "VFIN"], vec![]), &report).unwrap();
        assert_eq!(values["tpd"], 6.931090e-10);
        assert_eq!(values["VFIN"], 9.996629e-01);
        assert!(report.alarms.is_empty());
    }

    #[test]
    fn control_prints_are_read() {
        let stdout = "x = 1.386218e-09\nv(out)[10] = 0.000000e+00\nv(y) = 5.000000e-01\n";
        let values = select(&job(&["x", "v(y)", "v(out)[10]"], vec![]), &read_report(stdout, "")).unwrap();
        assert_eq!(values["x"], 1.386218e-09);
        assert_eq!(values["v(y)"], 0.5);
        assert_eq!(values["v(out)[10]"], 0.0);
    }

    #[test]
    fn batch_measure_failure() {
        let stderr = "\nError: measure  bad  trig(TARG) : out of interval\n \
                      .measure tran bad trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!\n";
        let report = read_report(BATCH_OK, stderr);
        assert!(report.failed.contains("bad"));
        assert_eq!(report.alarms.len(), 2);
        let problems = select(&job(&["tpd", "bad"], vec![]), &report).unwrap_err();
        assert_eq!(problems, vec!["measure bad failed".to_string()]);
    }

    #[test]
    fn control_measure_failure() {
        let stdout = " meas tran late find v(out) at=20n failed!\n";
        let stderr = "Error: measure  late  find(AT) : out of interval\n";
        let report = read_report(stdout, stderr);
        assert_eq!(report.failed, BTreeSet::from(["late".to_string()]));
        assert_eq!(report.alarms.len(), 2);
    }

    #[test]
    fn param_measure_failure() {
        let report = read_report("twice               =   failed\n", "");
        assert_eq!(report.alarms, vec!["ngspice.out:1: twice               =   failed".to_string()]);
        let problems = select(&job(&["twice"], vec![]), &report).unwrap_err();
        assert_eq!(problems, vec!["ngspice.out:1: measure twice failed".to_string()]);
    }

    #[test]
    fn unsupported_measure_failure() {
        let report = read_report("", "Error: measure  dv failed:\n\tfunction 'deriv' currently not supported\n");
        assert!(report.failed.contains("dv"));
    }

    #[test]
    fn missing_measure() {
        let problems = select(&job(&["tpd", "tpdx"], vec![]), &read_report(BATCH_OK, "")).unwrap_err();
        assert_eq!(problems, vec!["measure tpdx is missing from the output".to_string()]);
    }

    #[test]
    fn values_that_are_not_finite_numbers() {
        let stdout = "inf1 = inf\nlg = -inf\nn0 = nan\nn1 = 0.000000e+00,1.000000e+00\n";
        let report = read_report(stdout, "");
        for name in ["inf1", "lg", "n0", "n1"] {
            let problems = select(&job(&[name], vec![]), &report).unwrap_err();
            assert_eq!(problems.len(), 1, "{name}");
            assert!(problems[0].starts_with("ngspice.out:"), "{}", problems[0]);
        }
    }

    #[test]
    fn repeated_values_must_agree() {
        let same = "tpd = 6.931090e-10 targ= 1e-9 trig= 1e-9\ntpd = 6.93109e-10\n";
        assert_eq!(select(&job(&["tpd"], vec![]), &read_report(same, "")).unwrap()["tpd"], 6.931090e-10);

        for stdout in ["tpd = 6.931090e-10\ntpd = 7.0e-10\n", "tpd = 7.0e-10\ntpd = 6.931090e-10\n"] {
            let problems = select(&job(&["tpd"], vec![]), &read_report(stdout, "")).unwrap_err();
            assert!(problems[0].contains("ngspice.out:1") && problems[0].contains("ngspice.out:2"), "{problems:?}");
            assert!(problems[0].contains("6.93109e-10") && problems[0].contains("7e-10"), "{problems:?}");
        }
    }

    #[test]
    fn kit_model_warnings_are_benign() {
        let stderr = "Warning: Model issue on line 99 :\n  \
                      .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...\n\
                      unrecognized parameter (version) - ignored\n\
                      unrecognized parameter (nseg) - ignored\n";
        assert!(read_report("id = 1.074356e-04\n", stderr).alarms.is_empty());

        let unloaded = "Unknown model type bsimcmg_va - ignored\n";
        assert_eq!(read_report("", unloaded).alarms.len(), 1);
    }

    #[test]
    fn simulator_errors_are_alarms() {
        let lines = [
            "Error on line 4 or its substitute:",
            "  unknown parameter (garbage) ",
            "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
            "Error: Could not find include file /nonexistent/file.sp",
            "doAnalyses: TRAN:  Timestep too small; time = 1.00004e-09, timestep = 0: trouble with node \"out\"",
            "tran simulation(s) aborted",
            "TWOequilSolve: No Convergence",
            "bogus_command: no such command available in ngspice",
            "Undefined parameter [bad]",
            "Warning from checkvalid: vector q is not available or has zero length.",
            "PPerror: syntax error in line segment",
        ];
        for line in lines {
            assert_eq!(read_report("", line).alarms.len(), 1, "{line}");
        }
        let culprit = "Error on line 4 or its substitute:\n  c1 out 0 1p garbage=3\n  unknown parameter (garbage) \n";
        assert_eq!(
            read_report("", culprit).alarms,
            vec![
                "ngspice.err:1: Error on line 4 or its substitute:".to_string(),
                "ngspice.err:2: c1 out 0 1p garbage=3".to_string(),
                "ngspice.err:3: unknown parameter (garbage)".to_string(),
            ]
        );
        let calm = [
            "Note: Starting dynamic gmin stepping",
            "Warning: Dynamic gmin stepping failed",
            "Warning: singular matrix:  check node v1#branch",
            "Note: Simulation executed from .control section ",
        ];
        for line in calm {
            assert!(read_report(line, line).alarms.is_empty(), "{line}");
        }
        assert!(read_report("Circuit: error margin deck\n", "").alarms.is_empty());
    }

    #[test]
    fn rails() {
        assert!(rail_problem(&rail("v", 0.7, 0.7), 0.35).is_some());
        assert!(rail_problem(&rail("v", 0.0, 0.7), 0.35).is_some());

        assert!(rail_problem(&rail("v", 1.0, 1.0), 0.8999).is_some());
        assert!(rail_problem(&rail("v", 1.0, 1.0), 0.9001).is_none());
        assert!(rail_problem(&rail("v", 0.0, 1.0), 0.1001).is_some());
        assert!(rail_problem(&rail("v", 0.0, 1.0), 0.0999).is_none());

        assert!(rail_problem(&rail("v", 0.0, 0.0), 0.0).is_some());
        assert!(rail_problem(&rail("v", 0.0, -1.0), 0.0).is_some());
        assert!(rail_problem(&rail("v", f64::NAN, 1.0), 0.0).is_some());
    }

    #[test]
    fn rail_measure_must_come_back() {
        let problems = select(&job(&[], vec![rail("vout", 1.0, 1.0)]), &read_report(BATCH_OK, "")).unwrap_err();
        assert_eq!(problems, vec!["measure vout is missing from the output".to_string()]);

        let problems = select(&job(&["tpd"], vec![rail("VFIN", 0.0, 1.0)]), &read_report(BATCH_OK, "")).unwrap_err();
        assert_eq!(problems.len(), 1);
        assert!(problems[0].starts_with("VFIN = 9.996629e-1"), "{}", problems[0]);
    }

    #[test]
    fn versions() {
        let banner = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU\n";
        let found = banner.lines().find_map(|line| version_line(line).ok().map(|(_, version)| version));
        assert_eq!(found, Some("ngspice-45"));
        assert_eq!(version_line("** ngspice-44.2 : x").unwrap().1, "ngspice-44.2");
        assert!(version_line("** Compiled with KLU Direct Linear Solver").is_err());
        assert!(version_line("ngspice").is_err());
    }

    #[test]
    fn includes() {
        assert_eq!(included(".include cell.sp"), Some("cell.sp"));
        assert_eq!(included("  .INC \"/opt/a b.pm\""), Some("/opt/a b.pm"));
        assert_eq!(included(".lib '/x/y.l' tt"), Some("/x/y.l"));
        assert_eq!(included(".libsave x"), None);
        assert_eq!(included("* .include \"INVx1_ASAP7_75t_R.pex.sp.pex\""), None);

        let mut deck = job(&[], vec![]);
        deck.deck = format!("t\n.include cell.sp\n.include {}\n", deck.model.display());
        assert!(check_includes(&deck).is_ok());
        deck.deck.push_str(".include /nokit/other.sp\n");
        let message = check_includes(&deck).unwrap_err().to_string();
        assert!(message.contains("deck.sp line 4") && message.contains("/nokit/other.sp"), "{message}");

        let mut netlist = job(&[], vec![]);
        netlist.netlist = "\n.inc extra.sp\n".to_string();
        assert!(check_includes(&netlist).unwrap_err().to_string().contains("cell.sp line 2"));

        let mut title = job(&[], vec![]);
        title.deck = ".include as a title\n".to_string();
        assert!(check_includes(&title).is_ok());
    }

    #[test]
    fn cached_values_keep_every_bit() {
        let folder = std::env::temp_dir().join(format!("shard-ngspice-unit-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let values: Values = [("tpd".to_string(), 4.329972e-17), ("x".to_string(), 9.182382e-20)].into();
        let sample = job(&["tpd", "x"], vec![]);
        store(&folder, &sample, &values).unwrap();
        let report = recall(&sample, &folder.join("result.json")).unwrap().unwrap();
        let back = select(&sample, &report).unwrap();
        assert_eq!(back["tpd"].to_bits(), values["tpd"].to_bits());
        assert_eq!(back["x"].to_bits(), values["x"].to_bits());
        assert!(recall(&job(&["tpd", "y"], vec![]), &folder.join("result.json")).unwrap().is_none());
        fs::remove_dir_all(&folder).unwrap();
    }
}
