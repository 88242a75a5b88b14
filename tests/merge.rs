use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

struct Case {
    fragments: PathBuf,
    cells: PathBuf,
    sample: String,
}

impl Case {
    fn new(name: &str) -> Case {
        let fragments = std::env::temp_dir().join(format!("shard_merge_{name}_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&fragments);
        let corner = fragments.join("tt");
        std::fs::create_dir_all(&corner).unwrap();
        std::fs::write(corner.join("header_R.lib"), "library (shard_R_tt) {\n").unwrap();
        std::fs::write(corner.join("end.lib"), "}\n").unwrap();
        for cell in ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"] {
            std::fs::write(corner.join(format!("{cell}.lib")), format!("  cell ({cell}) {{\n  }}\n")).unwrap();
        }
        let cells = fragments.join("cells.txt");
        std::fs::write(&cells, "INVx1_ASAP7_75t_R\nNAND2xp5_ASAP7_75t_R\nBUFx2_ASAP7_75t_R\n").unwrap();
        Case { fragments, cells, sample: format!("merge_test_{name}_{}", std::process::id()) }
    }

    fn leave_out(&self, cell: &str) {
        let corner = self.fragments.join("tt");
        std::fs::remove_file(corner.join(format!("{cell}.lib"))).unwrap();
        std::fs::write(corner.join(format!("{cell}.left_out")), format!("shard:liberty:{cell}/tt/present  left out\n")).unwrap();
    }

    fn library(&self) -> PathBuf {
        Path::new(ROOT).join("build/lib").join(&self.sample).join("tt/shard_R_tt.lib")
    }

    // the binary is built already, so make is told not to build it again
    fn merge(&self) -> Output {
        Command::new("make")
            .current_dir(ROOT)
            .args(["--no-print-directory", "-o", "shard", "merge", "VDD=0.7", "TEMP=25"])
            .arg(format!("FRAGMENTS={}", self.fragments.display()))
            .arg(format!("CELLS={}", self.cells.display()))
            .arg(format!("SAMPLE={}", self.sample))
            .output()
            .unwrap()
    }
}

impl Drop for Case {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.fragments);
        let _ = std::fs::remove_dir_all(Path::new(ROOT).join("build/lib").join(&self.sample));
    }
}

#[test]
fn a_library_with_the_mapping_pair_is_written() {
    let case = Case::new("whole");
    case.leave_out("BUFx2_ASAP7_75t_R");
    let run = case.merge();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let text = std::fs::read_to_string(case.library()).unwrap();
    assert!(text.contains("cell (INVx1_ASAP7_75t_R)") && text.contains("cell (NAND2xp5_ASAP7_75t_R)") && !text.contains("BUFx2"), "{text}");
    assert!(String::from_utf8_lossy(&run.stderr).contains("shard:liberty:BUFx2_ASAP7_75t_R/tt/present"));
}

#[test]
fn a_library_without_either_of_the_pair_is_left_out_with_its_row() {
    for missing in ["NAND2xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R"] {
        let case = Case::new(&missing[..4]);
        case.leave_out(missing);
        let run = case.merge();
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        assert!(!case.library().exists(), "a library without {missing} was written");
        let row = std::fs::read_to_string(case.fragments.join("tt/R.left_out")).unwrap();
        assert!(row.starts_with("shard:liberty:tt/present  the R library is left out") && row.trim_end().ends_with(missing), "{row}");
    }
}

#[test]
fn a_missing_header_fails() {
    let case = Case::new("header");
    std::fs::remove_file(case.fragments.join("tt/header_R.lib")).unwrap();
    assert!(!case.merge().status.success());
    assert!(!case.library().exists());
}
