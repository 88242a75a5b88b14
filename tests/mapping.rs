use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::time::{Duration, Instant};

use shard::mapping;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn error_text<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("expected an error"))
}

fn shard_mapped(library: &Path, netlist: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_shard"))
        .args(["mapped", "--lib"])
        .arg(library)
        .arg("--netlist")
        .arg(netlist)
        .output()
        .expect("running shard mapped")
}

// checker on small netlists

#[test]
fn tiny_library_cells() {
    let cells = mapping::library_cells(&case("mapping_cells.lib")).unwrap();
    let names: Vec<&str> = cells.iter().map(String::as_str).collect();
    assert_eq!(names, ["AOI22xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]);
}

#[test]
fn clean_netlist_passes() {
    let mapped = mapping::check_files(&case("mapping_cells.lib"), &case("mapping_clean.json")).unwrap();
    assert_eq!(mapped.top, "xnor2");
    let counts: Vec<(&str, usize)> = mapped.counts.iter().map(|(kind, count)| (kind.as_str(), *count)).collect();
    assert_eq!(counts, [("INVx1_ASAP7_75t_R", 1), ("NAND2xp5_ASAP7_75t_R", 4)]);

    let output = shard_mapped(&case("mapping_cells.lib"), &case("mapping_clean.json"));
    let table = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(table.contains("| NAND2xp5_ASAP7_75t_R | 4 |"), "{table}");
    assert!(table.contains("| total | 5 |"), "{table}");
}

#[test]
fn one_generic_gate_fails() {
    let text = error_text(mapping::check_files(&case("mapping_cells.lib"), &case("mapping_generic.json")));
    assert!(text.contains("generic cell $_AND_ (instance $abc$101$auto$nand4)"), "{text}");
    assert_eq!(text.matches("instance").count(), 1, "{text}");

    let output = shard_mapped(&case("mapping_cells.lib"), &case("mapping_generic.json"));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("$_AND_"));
}

#[test]
fn cell_outside_the_library_fails() {
    let text = error_text(mapping::check_files(&case("mapping_cells.lib"), &case("mapping_foreign.json")));
    assert!(text.contains("cell INVx1_ASAP7_75t_L not in the library (instance $abc$101$auto$inv1)"), "{text}");
}

#[test]
fn empty_module_fails() {
    let text = error_text(mapping::check_files(&case("mapping_cells.lib"), &case("mapping_empty.json")));
    assert!(text.contains("module xnor2 holds no cell"), "{text}");
    assert!(!shard_mapped(&case("mapping_cells.lib"), &case("mapping_empty.json")).status.success());
}

#[test]
fn missing_files_fail() {
    let text = error_text(mapping::check_files(&case("mapping_cells.lib"), &case("mapping_missing.json")));
    assert!(text.contains("mapping_missing.json"), "{text}");
    let text = error_text(mapping::check_files(&case("mapping_missing.lib"), &case("mapping_clean.json")));
    assert!(text.contains("mapping_missing.lib"), "{text}");
    assert!(!shard_mapped(&case("mapping_missing.lib"), &case("mapping_clean.json")).status.success());
}

#[test]
fn garbled_files_fail() {
    let text = error_text(mapping::check_files(&case("mapping_cells.lib"), &case("mapping_garbled.json")));
    assert!(text.contains("mapping_garbled.json: not a JSON netlist"), "{text}");
    let text = error_text(mapping::check_files(&case("mapping_garbled.lib"), &case("mapping_clean.json")));
    assert!(text.contains("mapping_garbled.lib:7: Liberty syntax error"), "{text}");
    assert!(!shard_mapped(&case("mapping_cells.lib"), &case("mapping_garbled.json")).status.success());
    assert!(!shard_mapped(&case("mapping_garbled.lib"), &case("mapping_clean.json")).status.success());
}

// yosys on add4

/// The library `make lib` writes for the CI sample. The test does not build it, because
/// that takes minutes of ngspice.
fn written_library() -> PathBuf {
    let path = root().join("build/lib/ci/tt/shard_R_tt.lib");
    assert!(path.is_file(), "{} is missing: run `make lib` before this test", path.display());
    path
}

/// Runs yosys/map.tcl with a time limit. TMPDIR is set short because ABC inside
/// yosys can hang on a long one when TERM is unset or dumb.
fn run_map(library: &Path, netlist: &Path) -> Output {
    let mut child = Command::new("yosys")
        .arg("-q")
        .arg("-c")
        .arg(root().join("yosys/map.tcl"))
        .env("LIBERTY", library)
        .env("NETLIST", netlist)
        .env("TMPDIR", "/tmp")
        .stdout(Stdio::null())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap_or_else(|error| panic!("yosys must be installed for the mapping test: {error}"));
    let deadline = Instant::now() + Duration::from_secs(120);
    while child.try_wait().unwrap().is_none() {
        if Instant::now() > deadline {
            let _ = child.kill();
            panic!("yosys did not finish mapping add4 within 120 s");
        }
        std::thread::sleep(Duration::from_millis(100));
    }
    child.wait_with_output().unwrap()
}

fn map_add4(library: &Path, name: &str) -> mapping::Mapped {
    let netlist = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{name}-{}.json", std::process::id()));
    let _ = std::fs::remove_file(&netlist);

    let output = run_map(library, &netlist);
    assert!(
        output.status.success(),
        "yosys failed on {}:\n{}",
        library.display(),
        String::from_utf8_lossy(&output.stderr)
    );

    let mapped = mapping::check_files(library, &netlist).unwrap();
    std::fs::remove_file(&netlist).unwrap();
    assert_eq!(mapped.top, "add4");
    mapped
}

#[test]
fn add4_maps_onto_tiny_library() {
    map_add4(&case("mapping_cells.lib"), "add4-tiny");
}

#[test]
fn add4_maps_onto_written_library() {
    let mapped = map_add4(&written_library(), "add4-written");
    print!("{}", mapping::table(&mapped));
}
