use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use shard::kit::{self, Process};
use shard::ngspice::{self, Job, PROGRAM_VARIABLE, Rail, Values};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

fn case(name: &str) -> String {
    fs::read_to_string(cases().join(name)).unwrap_or_else(|error| panic!("tests/cases/{name}: {error}"))
}

/// a run root that is removed when its test passes and kept for a look when it fails
struct Root(PathBuf);

impl std::ops::Deref for Root {
    type Target = Path;
    fn deref(&self) -> &Path {
        &self.0
    }
}

impl AsRef<Path> for Root {
    fn as_ref(&self) -> &Path {
        &self.0
    }
}

impl Drop for Root {
    fn drop(&mut self) {
        if !std::thread::panicking() {
            let _ = fs::remove_dir_all(&self.0);
        }
    }
}

fn fresh_root(test: &str) -> Root {
    let root = std::env::temp_dir().join(format!("shard-ngspice-{}-{test}", std::process::id()));
    if root.exists() {
        fs::remove_dir_all(&root).unwrap();
    }
    fs::create_dir_all(&root).unwrap();
    Root(root)
}

fn osdi() -> PathBuf {
    kit::osdi_path().expect("the ASAP7 OSDI library must be installed for the runner tests")
}

fn version() -> String {
    ngspice::version().expect("ngspice must be installed for the runner tests")
}

/// a deck from tests/cases with its model card included by absolute path
fn job(name: &str, deck: &str, model: &Path, measures: &[&str]) -> Job {
    Job {
        name: name.to_string(),
        deck: case(deck).replace("MODEL_CARD", model.to_str().unwrap()),
        netlist: case("run_rc_cell.sp"),
        model: model.to_path_buf(),
        osdi: osdi(),
        measures: measures.iter().map(|measure| measure.to_string()).collect(),
        rails: Vec::new(),
    }
}

fn rc_job(name: &str, deck: &str, measures: &[&str]) -> Job {
    job(name, deck, &cases().join("run_rc_card.sp"), measures)
}

fn divider(name: &str, top: &str) -> Job {
    let mut divider = rc_job(name, "run_divider.sp", &["v(out)"]);
    divider.deck = divider.deck.replace("rtop=1k", &format!("rtop={top}"));
    divider
}

fn folder(job: &Job, root: &Path, version: &str) -> PathBuf {
    root.join(ngspice::key(job, version).unwrap())
}

fn cached_failure(job: &Job, root: &Path, version: &str) -> String {
    let error = ngspice::run(job, root, version).expect_err("the run must fail");
    let message = format!("{error:#}");
    let deck = folder(job, root, version).join("deck.sp");
    assert!(message.contains(deck.to_str().unwrap()), "message does not name the deck:\n{message}");
    assert!(message.contains(&job.name), "message does not name the job:\n{message}");
    message
}

fn failure(job: &Job, root: &Path, version: &str) -> String {
    let message = cached_failure(job, root, version);
    let result = folder(job, root, version).join("result.json");
    assert!(!result.exists(), "a failed run left {}", result.display());
    message
}

#[test]
fn rc_step_measures() {
    let root = fresh_root("rc_step_measures");
    let version = version();
    let step = rc_job("rc step", "run_rc_step.sp", &["tpd", "vfinal"]);
    let values = ngspice::run(&step, &root, &version).unwrap();

    let expected = 1e3 * 1e-12 * std::f64::consts::LN_2;
    assert!((values["tpd"] - expected).abs() < 0.01 * expected, "{values:?}");
    assert!((values["vfinal"] - (1.0 - (-8.0f64).exp())).abs() < 1e-3, "{values:?}");
    assert_eq!(values.len(), 2);

    let folder = folder(&step, &root, &version);
    for file in ["deck.sp", "cell.sp", ".spiceinit", "ngspice.out", "ngspice.err", "result.json"] {
        assert!(folder.join(file).is_file(), "{file} missing from {}", folder.display());
    }
    assert!(!folder.join("result.json.tmp").exists());
    let spiceinit = fs::read_to_string(folder.join(".spiceinit")).unwrap();
    assert_eq!(spiceinit, format!("set num_threads=1\nosdi {}\n", osdi().display()));
    assert_eq!(fs::read_to_string(folder.join("cell.sp")).unwrap(), case("run_rc_cell.sp"));
}

#[test]
fn a_run_waits_for_another_process_on_its_folder() {
    let root = fresh_root("a_run_waits_for_another_process_on_its_folder");
    let version = version();
    let step = rc_job("rc step", "run_rc_step.sp", &["tpd", "vfinal"]);

    // the lock as another process would hold it
    let path = ngspice::lock_path(&root, &ngspice::key(&step, &version).unwrap());
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    let held = fs::File::options().create(true).truncate(false).write(true).open(&path).unwrap();
    held.lock().unwrap();

    let waiting = {
        let (step, root, version) = (step.clone(), root.to_path_buf(), version.clone());
        std::thread::spawn(move || ngspice::run(&step, &root, &version))
    };
    std::thread::sleep(std::time::Duration::from_millis(1500));
    assert!(!waiting.is_finished(), "the run went ahead under another holder's lock");
    assert!(!folder(&step, &root, &version).exists());
    drop(held);
    let values = waiting.join().unwrap().unwrap();
    assert!(values["tpd"] > 0.0);
}

#[test]
fn cache_hit_skips_ngspice() {
    let root = fresh_root("cache_hit_skips_ngspice");
    let version = version();
    let step = rc_job("rc step", "run_rc_step.sp", &["tpd", "vfinal"]);
    let first = ngspice::run(&step, &root, &version).unwrap();

    let folder = folder(&step, &root, &version);
    fs::remove_file(folder.join("ngspice.out")).unwrap();
    fs::remove_file(folder.join("ngspice.err")).unwrap();
    let second = ngspice::run(&step, &root, &version).unwrap();
    assert_eq!(first, second);
    for (name, value) in &first {
        assert_eq!(value.to_bits(), second[name].to_bits(), "{name}");
    }
    assert!(!folder.join("ngspice.out").exists(), "ngspice ran although result.json was there");

    let mut renamed = step.clone();
    renamed.name = "same deck under another label".to_string();
    assert_eq!(ngspice::run(&renamed, &root, &version).unwrap(), first);
    assert!(!folder.join("ngspice.out").exists());
}

#[test]
fn changed_inputs_miss_the_cache() {
    let root = fresh_root("changed_inputs_miss_the_cache");
    let version = version();
    let step = rc_job("rc step", "run_rc_step.sp", &["tpd", "vfinal"]);
    let base_key = ngspice::key(&step, &version).unwrap();
    let base = ngspice::run(&step, &root, &version).unwrap();

    let mut netlist = step.clone();
    netlist.netlist = netlist.netlist.replace("C1 y 0 1p", "C1 y 0 2p");

    let mut comment = step.clone();
    comment.netlist.push_str("* one more line\n");

    let mut deck = step.clone();
    deck.deck = deck.deck.replace("at=9n", "at=8n");

    let linked = root.join("linked.osdi");
    std::os::unix::fs::symlink(osdi(), &linked).unwrap();
    let mut spiceinit = step.clone();
    spiceinit.osdi = linked;

    let card = root.join("card.sp");
    fs::write(&card, case("run_rc_card.sp").replace("rval=1k", "rval=2k")).unwrap();
    let mut model = step.clone();
    model.deck = model.deck.replace(cases().join("run_rc_card.sp").to_str().unwrap(), card.to_str().unwrap());
    model.model = card.clone();

    let mut keys = vec![base_key.clone()];
    for (what, changed, changed_version) in [
        ("netlist", &netlist, version.as_str()),
        ("netlist comment", &comment, version.as_str()),
        ("deck", &deck, version.as_str()),
        (".spiceinit", &spiceinit, version.as_str()),
        ("model card", &model, version.as_str()),
        ("version", &step, "ngspice-0"),
    ] {
        let key = ngspice::key(changed, changed_version).unwrap();
        assert!(!keys.contains(&key), "{what}: key {key} is not new");
        keys.push(key.clone());
        let values = ngspice::run(changed, &root, changed_version).unwrap();
        assert!(root.join(&key).join("ngspice.out").is_file(), "{what}: ngspice did not run");
        assert!(root.join(&key).join("result.json").is_file(), "{what}: no result.json");
        if what == "netlist" || what == "model card" {
            assert!(values["tpd"] > 1.9 * base["tpd"], "{what}: {values:?} against {base:?}");
        }
    }

    // the model card bytes count, not only its path
    fs::write(&card, case("run_rc_card.sp").replace("rval=1k", "rval=3k")).unwrap();
    assert!(!keys.contains(&ngspice::key(&model, &version).unwrap()));
}

#[test]
fn cache_missing_a_measure_runs_again() {
    let root = fresh_root("cache_missing_a_measure_runs_again");
    let version = version();
    let narrow = rc_job("rc step", "run_rc_step.sp", &["tpd"]);
    ngspice::run(&narrow, &root, &version).unwrap();
    let folder = folder(&narrow, &root, &version);
    fs::remove_file(folder.join("ngspice.out")).unwrap();

    let wide = rc_job("rc step", "run_rc_step.sp", &["tpd", "vfinal"]);
    let values = ngspice::run(&wide, &root, &version).unwrap();
    assert!(values.contains_key("vfinal"));
    assert!(folder.join("ngspice.out").is_file());
}

#[test]
fn leftovers_of_a_crashed_run_are_cleared() {
    let root = fresh_root("leftovers_of_a_crashed_run_are_cleared");
    let version = version();
    let step = rc_job("rc step", "run_rc_step.sp", &["tpd"]);
    let folder = folder(&step, &root, &version);
    fs::create_dir_all(&folder).unwrap();
    fs::write(folder.join("stale.txt"), "old").unwrap();
    fs::write(folder.join("result.json.tmp"), "{\"job\":").unwrap();
    fs::write(folder.join("ngspice.out"), "tpd = 1.0e-3\n").unwrap();

    let values = ngspice::run(&step, &root, &version).unwrap();
    assert!(values["tpd"] < 1e-9, "{values:?}");
    assert!(!folder.join("stale.txt").exists());
    assert!(!folder.join("result.json.tmp").exists());
}

#[test]
fn garbled_result_names_the_file() {
    let root = fresh_root("garbled_result_names_the_file");
    let version = version();
    let step = rc_job("rc step", "run_rc_step.sp", &["tpd"]);
    ngspice::run(&step, &root, &version).unwrap();
    let result = folder(&step, &root, &version).join("result.json");

    fs::write(&result, "{\"job\": \"rc step\", \"values\": {\"tpd\": ").unwrap();
    let message = format!("{:#}", ngspice::run(&step, &root, &version).unwrap_err());
    assert!(message.contains(result.to_str().unwrap()), "{message}");

    fs::write(&result, "{\"job\": \"rc step\", \"values\": {\"tpd\": \"fast\"}}").unwrap();
    let message = format!("{:#}", ngspice::run(&step, &root, &version).unwrap_err());
    assert!(message.contains(result.to_str().unwrap()) && message.contains("fast"), "{message}");
}

#[test]
fn failed_batch_measure_names_the_deck() {
    let root = fresh_root("failed_batch_measure_names_the_deck");
    let version = version();
    let failed = rc_job("rc step tover", "run_rc_failed.sp", &["tpd", "tover"]);
    let message = failure(&failed, &root, &version);
    assert!(message.contains("Error: measure  tover  trig(TARG) : out of interval"), "{message}");
    assert!(message.contains("measure tover failed"), "{message}");

    // the failure counts even when nobody asked for that measure
    let unasked = rc_job("rc step tpd only", "run_rc_failed.sp", &["tpd"]);
    let message = failure(&unasked, &root, &version);
    assert!(message.contains("failed!"), "{message}");
}

#[test]
fn failed_control_measure_names_the_deck() {
    let root = fresh_root("failed_control_measure_names_the_deck");
    let version = version();
    let failed = rc_job("rc step late", "run_rc_failed_control.sp", &["tpd", "late"]);
    let message = failure(&failed, &root, &version);
    assert!(message.contains("meas tran late find v(out) at=20n failed!"), "{message}");
    assert!(message.contains("measure late failed"), "{message}");
}

#[test]
fn failed_param_measure_names_the_deck() {
    let root = fresh_root("failed_param_measure_names_the_deck");
    let version = version();
    let failed = rc_job("rc step twice", "run_rc_failed_param.sp", &["twice"]);
    let message = failure(&failed, &root, &version);
    assert!(message.contains("=   failed"), "{message}");
    assert!(message.contains("measure twice failed"), "{message}");
}

#[test]
fn missing_measure_is_an_error() {
    let root = fresh_root("missing_measure_is_an_error");
    let version = version();
    let step = rc_job("rc step", "run_rc_step.sp", &["tpd", "nosuch"]);
    let message = failure(&step, &root, &version);
    assert!(message.contains("measure nosuch is missing from the output"), "{message}");
}

#[test]
fn rails_on_a_divider() {
    let root = fresh_root("rails_on_a_divider");
    let version = version();
    let with_rail = |expected: f64| {
        let mut job = divider("divider", "1k");
        job.rails = vec![Rail { measure: "v(out)".to_string(), expected, swing: 1.0 }];
        job
    };

    // mid-rail output against either rail, on a fresh run
    for expected in [1.0, 0.0] {
        let message = failure(&with_rail(expected), &root, &version);
        assert!(message.contains("more than 10 % of the"), "{message}");
    }

    let values = ngspice::run(&with_rail(0.5999), &root, &version).unwrap();
    assert_eq!(values["v(out)"], 0.5);

    // just inside and just past 10 %, on both sides, checked again on the cached value
    for expected in [0.5999, 0.4001] {
        assert!(ngspice::run(&with_rail(expected), &root, &version).is_ok(), "{expected}");
    }
    for expected in [0.6001, 0.3999] {
        let message = cached_failure(&with_rail(expected), &root, &version);
        assert!(message.contains("v(out) = 5e-1"), "{message}");
    }
}

#[test]
fn unknown_parameter_fails() {
    let root = fresh_root("unknown_parameter_fails");
    let version = version();
    let broken = rc_job("garbage parameter", "run_syntax.sp", &["vout"]);
    let message = failure(&broken, &root, &version);
    assert!(message.contains("ngspice exited with exit status: 1"), "{message}");
    assert!(message.contains("ngspice.err:"), "{message}");
    assert!(message.contains("unknown parameter (garbage)"), "{message}");
}

#[test]
fn dropped_instance_line_fails() {
    let root = fresh_root("dropped_instance_line_fails");
    let version = version();
    let broken = rc_job("resistor without value", "run_dropped_line.sp", &["vout"]);
    let message = failure(&broken, &root, &version);
    assert!(!message.contains("exited with"), "ngspice exits 0 here:\n{message}");
    assert!(message.contains("is not a valid resistor instance line, ignored!"), "{message}");
}

#[test]
fn timestep_too_small_fails() {
    let root = fresh_root("timestep_too_small_fails");
    let version = version();
    let stuck = rc_job("flipping source", "run_timestep.sp", &["vout"]);
    let message = failure(&stuck, &root, &version);
    assert!(message.contains("Timestep too small"), "{message}");
}

#[test]
fn infinite_value_fails() {
    let root = fresh_root("infinite_value_fails");
    let version = version();
    let huge = rc_job("overflow", "run_infinite.sp", &["huge"]);
    let message = failure(&huge, &root, &version);
    assert!(message.contains("measure huge is not a finite number (inf)"), "{message}");
}

#[test]
fn include_outside_the_key_is_refused() {
    let root = fresh_root("include_outside_the_key_is_refused");
    let version = version();
    let mut step = rc_job("rc step", "run_rc_step.sp", &["tpd"]);
    step.deck = step.deck.replace(".include cell.sp", ".include /nokit/cell.sp");
    let message = format!("{:#}", ngspice::run(&step, &root, &version).unwrap_err());
    assert!(message.contains("deck.sp line 3") && message.contains("/nokit/cell.sp"), "{message}");
    assert!(fs::read_dir(&root).unwrap().next().is_none(), "a run folder was made");
}

#[test]
fn missing_model_card_names_it() {
    let root = fresh_root("missing_model_card_names_it");
    let step = job("rc step", "run_rc_step.sp", Path::new("/nokit/model.pm"), &["tpd"]);
    let message = format!("{:#}", ngspice::run(&step, &root, "ngspice-45").unwrap_err());
    assert!(message.contains("/nokit/model.pm") && message.contains("rc step"), "{message}");
}

#[test]
fn run_all_keeps_job_order() {
    let root = fresh_root("run_all_keeps_job_order");
    let version = version();
    let jobs = vec![
        divider("half", "1k"),
        rc_job("crossing never comes", "run_rc_failed.sp", &["tpd", "tover"]),
        divider("quarter", "3k"),
        rc_job("asks for nosuch", "run_rc_step.sp", &["tpd", "nosuch"]),
        divider("half again", "1k"),
        divider("third", "2k"),
    ];
    let results = ngspice::run_all(&jobs, &root, 3);
    assert_eq!(results.len(), jobs.len());

    let value = |index: usize| -> f64 {
        let values: &Values = results[index].as_ref().unwrap_or_else(|error| panic!("{index}: {error:#}"));
        values["v(out)"]
    };
    assert_eq!(value(0), 0.5);
    assert_eq!(value(2), 0.25);
    assert_eq!(value(4), 0.5);
    assert!((value(5) - 1.0 / 3.0).abs() < 1e-6);

    for (index, expected) in [(1, "measure tover failed"), (3, "measure nosuch is missing")] {
        let message = format!("{:#}", results[index].as_ref().unwrap_err());
        let deck = folder(&jobs[index], &root, &version).join("deck.sp");
        assert!(message.contains(deck.to_str().unwrap()), "{message}");
        assert!(message.contains(&jobs[index].name) && message.contains(expected), "{message}");
    }
}

#[test]
fn run_all_needs_a_thread() {
    let root = fresh_root("run_all_needs_a_thread");
    let jobs = vec![divider("half", "1k"), divider("quarter", "3k")];
    let results = ngspice::run_all(&jobs, &root, 0);
    assert_eq!(results.len(), 2);
    for (job, result) in jobs.iter().zip(&results) {
        let message = format!("{:#}", result.as_ref().unwrap_err());
        assert!(message.contains(&job.name) && message.contains("at least one thread"), "{message}");
    }
}

#[test]
fn kit_nfet_loads_the_osdi_model() {
    let root = fresh_root("kit_nfet_loads_the_osdi_model");
    let version = version();
    let model = kit::model_path(Process::TT).expect("the ASAP7 model card must be installed");
    let nfet = job("nmos_rvt nfin=3", "run_nfet.sp", &model, &["id"]);
    let values = ngspice::run(&nfet, &root, &version).unwrap();

    // nmos_rvt with nfin=3 at Vgs = Vds = 0.7 V conducts about 0.1 mA
    assert!(values["id"] > 1e-5 && values["id"] < 1e-3, "{values:?}");
    let stderr = fs::read_to_string(folder(&nfet, &root, &version).join("ngspice.err")).unwrap();
    assert!(stderr.contains("unrecognized parameter (version) - ignored"), "{stderr}");
}

const CHILD_ROOT: &str = "SHARD_TEST_CHILD_ROOT";

#[test]
fn missing_ngspice_is_named() {
    let root = fresh_root("missing_ngspice_is_named");
    for (variable, value) in [(PROGRAM_VARIABLE, "/nonexistent/ngspice"), ("PATH", "")] {
        let output = Command::new(std::env::current_exe().unwrap())
            .args(["--exact", "without_ngspice", "--ignored", "--nocapture", "--test-threads=1"])
            .env_remove(PROGRAM_VARIABLE)
            .env(variable, value)
            .env(CHILD_ROOT, root.as_os_str())
            .output()
            .unwrap();
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert!(output.status.success(), "{variable}={value}:\n{stdout}\n{}", String::from_utf8_lossy(&output.stderr));
        let program = if value.is_empty() { "ngspice" } else { value };
        for step in ["version", "run", "run_all"] {
            let line = stdout
                .lines()
                .find(|line| line.starts_with(&format!("{step}: ")))
                .unwrap_or_else(|| panic!("{variable}={value}: no {step} line in\n{stdout}"));
            assert!(line.contains(&format!("cannot run ngspice ({program})")), "{variable}={value}: {line}");
        }
    }
}

#[test]
#[ignore = "started by missing_ngspice_is_named with ngspice out of reach"]
fn without_ngspice() {
    let Some(root) = std::env::var_os(CHILD_ROOT).map(PathBuf::from) else {
        return;
    };
    let step = rc_job("rc step", "run_rc_step.sp", &["tpd"]);
    println!();
    let error = ngspice::version().unwrap_err();
    println!("version: {}", format!("{error:#}").replace('\n', " "));

    let error = ngspice::run(&step, &root, "ngspice-45").unwrap_err();
    let message = format!("{error:#}").replace('\n', " ");
    let deck = folder(&step, &root, "ngspice-45").join("deck.sp");
    assert!(message.contains(deck.to_str().unwrap()), "{message}");
    println!("run: {message}");

    let results = ngspice::run_all(&[step], &root, 1);
    println!("run_all: {}", format!("{:#}", results[0].as_ref().unwrap_err()).replace('\n', " "));
}
