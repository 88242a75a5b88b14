#![allow(dead_code)]

use std::path::{Path, PathBuf};

use shard::shipped::{self, Header};

pub fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

pub fn error_text<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("expected an error"))
}

pub fn close(found: f64, want: f64) -> bool {
    (found - want).abs() <= 1e-5 * want.abs().max(1e-12)
}

pub fn kit_header() -> Header {
    shipped::read_header(&case("header_ps.lib")).unwrap()
}
