use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde_json::Value;

use crate::shipped;

/// cell types of a mapped top module and how many instances of each
#[derive(Clone, Debug, PartialEq)]
pub struct Mapped {
    pub top: String,
    pub counts: BTreeMap<String, usize>,
}

/// names of the `cell` groups of a Liberty file
pub fn library_cells(path: &Path) -> Result<BTreeSet<String>> {
    let library = shipped::read_library(path)?;
    let mut names = BTreeSet::new();
    for cell in library.groups("cell") {
        let name = cell
            .args
            .first()
            .with_context(|| format!("{}:{}: cell group without a name", path.display(), cell.line))?;
        names.insert(name.clone());
    }
    if names.is_empty() {
        bail!("{}: library has no cell group", path.display());
    }
    Ok(names)
}

pub fn read_netlist(path: &Path) -> Result<Value> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{}: not a JSON netlist", path.display()))
}

/// Yosys writes attributes as bit strings, so `top` is set when any bit is 1
fn is_top(module: &Value) -> bool {
    match module.pointer("/attributes/top") {
        Some(Value::String(bits)) => bits.contains('1'),
        Some(Value::Number(number)) => number.as_u64().is_some_and(|n| n != 0),
        _ => false,
    }
}

/// Checks that the top module of a Yosys JSON netlist holds at least one cell and
/// that every cell is one of `cells`; `file` names the netlist in errors.
pub fn check(netlist: &Value, cells: &BTreeSet<String>, file: &Path) -> Result<Mapped> {
    let modules = netlist
        .get("modules")
        .and_then(Value::as_object)
        .with_context(|| format!("{}: no modules object", file.display()))?;

    let tops: Vec<&String> = modules.iter().filter(|(_, module)| is_top(module)).map(|(name, _)| name).collect();
    let top = match tops.as_slice() {
        [top] => (*top).clone(),
        [] => bail!("{}: no module carries the top attribute", file.display()),
        _ => bail!(
            "{}: several top modules ({})",
            file.display(),
            tops.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", ")
        ),
    };

    let instances = modules[&top]
        .get("cells")
        .and_then(Value::as_object)
        .with_context(|| format!("{}: module {top} has no cells object", file.display()))?;
    if instances.is_empty() {
        bail!("{}: module {top} holds no cell, so nothing was mapped", file.display());
    }

    let mut counts = BTreeMap::new();
    let mut faults = Vec::new();
    for (instance, cell) in instances {
        let kind = cell
            .get("type")
            .and_then(Value::as_str)
            .with_context(|| format!("{}: instance {instance} in {top} has no type", file.display()))?;
        if kind.starts_with('$') {
            faults.push(format!("generic cell {kind} (instance {instance})"));
        } else if !cells.contains(kind) {
            faults.push(format!("cell {kind} not in the library (instance {instance})"));
        }
        *counts.entry(kind.to_string()).or_insert(0) += 1;
    }
    if !faults.is_empty() {
        bail!("{}: module {top} is not mapped:\n  {}", file.display(), faults.join("\n  "));
    }
    Ok(Mapped { top, counts })
}

pub fn check_files(library: &Path, netlist: &Path) -> Result<Mapped> {
    let cells = library_cells(library)?;
    check(&read_netlist(netlist)?, &cells, netlist)
}

pub fn table(mapped: &Mapped) -> String {
    let mut text = format!("| {} cell | count |\n|---|---|\n", mapped.top);
    for (kind, count) in &mapped.counts {
        let _ = writeln!(text, "| {kind} | {count} |");
    }
    let _ = writeln!(text, "| total | {} |", mapped.counts.values().sum::<usize>());
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use serde_json::json;

    const ON: &str = "00000000000000000000000000000001";
    const OFF: &str = "00000000000000000000000000000000";

    fn library() -> BTreeSet<String> {
        ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"].iter().map(|s| s.to_string()).collect()
    }

    fn module(top: &str, kinds: &[&str]) -> Value {
        let cells: serde_json::Map<String, Value> =
            kinds.iter().enumerate().map(|(index, kind)| (format!("u{index}"), json!({ "type": kind }))).collect();
        json!({ "attributes": { "top": top }, "cells": cells })
    }

    fn error_text(result: Result<Mapped>) -> String {
        format!("{:#}", result.expect_err("expected an error"))
    }

    #[test]
    fn one_cell_is_enough() {
        let netlist = json!({ "modules": { "inv": module(ON, &["INVx1_ASAP7_75t_R"]) } });
        let mapped = check(&netlist, &library(), Path::new("one.json")).unwrap();
        assert_eq!(mapped.counts.get("INVx1_ASAP7_75t_R"), Some(&1));
        assert!(
            error_text(check(&json!({ "modules": { "inv": module(ON, &[]) } }), &library(), Path::new("none.json")))
                .contains("holds no cell")
        );
    }

    #[test]
    fn top_module_is_chosen_by_attribute() {
        let netlist = json!({ "modules": {
            "inner": module(OFF, &["$_AND_"]),
            "outer": module(ON, &["NAND2xp5_ASAP7_75t_R"]),
        } });
        assert_eq!(check(&netlist, &library(), Path::new("t.json")).unwrap().top, "outer");

        let numbered = json!({ "modules": { "outer": { "attributes": { "top": 1 }, "cells": { "u0": { "type": "INVx1_ASAP7_75t_R" } } } } });
        assert_eq!(check(&numbered, &library(), Path::new("t.json")).unwrap().top, "outer");

        let none = json!({ "modules": { "inner": module(OFF, &["INVx1_ASAP7_75t_R"]) } });
        assert!(
            error_text(check(&none, &library(), Path::new("t.json"))).contains("no module carries the top attribute")
        );

        let both =
            json!({ "modules": { "a": module(ON, &["INVx1_ASAP7_75t_R"]), "b": module(ON, &["INVx1_ASAP7_75t_R"]) } });
        assert!(error_text(check(&both, &library(), Path::new("t.json"))).contains("several top modules (a, b)"));
    }

    #[test]
    fn every_fault_is_named() {
        let netlist =
            json!({ "modules": { "top": module(ON, &["$_OR_", "INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "$_NOT_"]) } });
        let text = error_text(check(&netlist, &library(), Path::new("t.json")));
        assert!(text.contains("generic cell $_OR_ (instance u0)"), "{text}");
        assert!(text.contains("cell BUFx2_ASAP7_75t_R not in the library (instance u2)"), "{text}");
        assert!(text.contains("generic cell $_NOT_ (instance u3)"), "{text}");
        assert!(!text.contains("u1"), "{text}");
    }

    #[test]
    fn malformed_netlists_fail() {
        let cells = library();
        let file = Path::new("bad.json");
        assert!(error_text(check(&json!({ "creator": "yosys" }), &cells, file)).contains("no modules object"));
        assert!(
            error_text(check(&json!({ "modules": { "t": { "attributes": { "top": ON } } } }), &cells, file))
                .contains("module t has no cells object")
        );
        let untyped =
            json!({ "modules": { "t": { "attributes": { "top": ON }, "cells": { "u0": { "connections": {} } } } } });
        assert!(error_text(check(&untyped, &cells, file)).contains("instance u0 in t has no type"));
    }

    #[test]
    fn library_without_cells_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/mapping_no_cells.lib");
        assert!(format!("{:#}", library_cells(&path).unwrap_err()).contains("library has no cell group"));
    }
}
