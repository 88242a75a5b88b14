use std::path::Path;

mod common;

use common::{case, close, error_text, kit_header};
use shard::kit::Flavour;
use shard::lef;
use shard::shipped;

fn doubling(first: f64, count: usize) -> Vec<f64> {
    (0..count).map(|step| first * f64::from(1u32 << step)).collect()
}

// header reading

#[test]
fn shipped_rvt_header() {
    let header = shipped::shipped_header(Flavour::R).unwrap();
    assert_eq!(header.time_unit, "1ps");
    assert_eq!(header.voltage_unit, "1V");
    assert_eq!(header.current_unit, "1mA");
    assert_eq!(header.leakage_power_unit, "1pW");
    assert_eq!(header.pulling_resistance_unit, "1kohm");
    assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.output_threshold_pct_fall, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 10.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 90.0);
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!(header.time_seconds().unwrap(), 1e-12);
    assert_eq!(header.capacitance_farads().unwrap(), 1e-15);
    assert_eq!(header.leakage_watts().unwrap(), 1e-12);
    assert_eq!(header.voltage_volts().unwrap(), 1.0);

    let single = shipped::read_header(&shard::kit::liberty_paths(Flavour::R).unwrap()[0]).unwrap();
    assert_eq!(single, header);
}

#[test]
fn shipped_low_vt_headers() {
    let rvt = shipped::shipped_header(Flavour::R).unwrap();
    assert_eq!(shipped::shipped_header(Flavour::L).unwrap(), rvt);
    assert_eq!(shipped::shipped_header(Flavour::SL).unwrap(), rvt);
}

#[test]
fn case_header_matches_kit_units() {
    let header = shipped::read_header(&case("header_ps.lib")).unwrap();
    assert_eq!(header, shipped::shipped_header(Flavour::R).unwrap());
}

#[test]
fn header_missing_threshold() {
    let message = error_text(shipped::read_header(&case("header_no_threshold.lib")));
    assert!(message.contains("slew_upper_threshold_pct_fall"), "{message}");
    assert!(message.contains("header_no_threshold.lib"), "{message}");
}

#[test]
fn headers_that_disagree() {
    let ps = case("header_ps.lib");
    let other = case("header_other_threshold.lib");
    for paths in [[ps.clone(), other.clone()], [other, ps]] {
        let message = error_text(shipped::common_header(&paths));
        assert!(message.contains("output_threshold_pct_rise"), "{message}");
        assert!(
            message.contains("header_ps.lib") && message.contains("header_other_threshold.lib"),
            "{message}"
        );
    }
    assert!(shipped::common_header(&[]).is_err());
}

#[test]
fn garbled_header_names_line() {
    let message = error_text(shipped::read_header(&case("garbled_header.lib")));
    assert!(message.contains("garbled_header.lib:9:"), "{message}");
}

#[test]
fn garbled_cell_names_line() {
    let path = case("garbled_cell.lib");
    // the header ends before the first cell, so it still reads
    shipped::read_header(&path).unwrap();
    let message = error_text(shipped::read_library(&path));
    assert!(message.contains("garbled_cell.lib:28:"), "{message}");
    let message = error_text(shipped::file_index(&path, "INV"));
    assert!(message.contains("garbled_cell.lib:28:"), "{message}");
}

#[test]
fn missing_file() {
    let message = error_text(shipped::read_header(&case("nokit.lib")));
    assert!(message.contains("nokit.lib"), "{message}");
}

#[test]
fn parser_syntax() {
    let text = "library (demo) {\n\
        /* comment with cell (X) { inside */\n\
        time_unit : \"1ps\" ;\n\
        area : 0.5\n\
        name : \"split \\\n\
        string\";\n\
        index_1 ( \\\n\
          \"1, 2\", \\\n\
          \"3, 4\" \\\n\
        );\n\
        voltage_map (VDD, 0.7)\n\
        cell (INV) { pin (A) { direction : input; } }\n\
        }\n";
    let library = shipped::parse(text, Path::new("demo.lib")).unwrap();
    assert_eq!(library.args, ["demo"]);
    assert_eq!(library.simple("time_unit"), Some("1ps"));
    assert_eq!(library.simple_at("area"), Some(("0.5", 4)));
    assert_eq!(library.simple("name"), Some("split string"));
    assert_eq!(library.complex("index_1").unwrap(), ["1, 2", "3, 4"]);
    assert_eq!(library.complex("voltage_map").unwrap(), ["VDD", "0.7"]);
    let cell = library.group("cell", "INV").unwrap();
    assert_eq!(cell.line, 12);
    assert_eq!(cell.group("pin", "A").unwrap().simple("direction"), Some("input"));
}

#[test]
fn parser_errors() {
    let open_comment = "library (demo) {\n  area : 1;\n  /* never closed\n}\n";
    let message = error_text(shipped::parse(open_comment, Path::new("demo.lib")));
    assert!(message.contains("demo.lib:3:"), "{message}");

    let open_string = "library (demo) {\n  name : \"never closed;\n}\n";
    let message = error_text(shipped::parse(open_string, Path::new("demo.lib")));
    assert!(message.contains("demo.lib:2:"), "{message}");

    let unclosed = "library (demo) {\n  area : 1;\n";
    let message = error_text(shipped::parse(unclosed, Path::new("demo.lib")));
    assert!(message.contains("demo.lib:3:"), "{message}");

    let not_library = "cell (INV) {\n}\n";
    assert!(shipped::parse(not_library, Path::new("demo.lib")).is_err());
}

#[test]
fn number_lists() {
    assert_eq!(shipped::parse_numbers("5, 10, 2e1").unwrap(), [5.0, 10.0, 20.0]);
    assert!(shipped::parse_numbers("5, ten").is_err());
    assert!(shipped::parse_numbers("").is_err());
    assert!(shipped::parse_numbers("5, inf").is_err());
    assert!(shipped::parse_number("0.7V").is_err());
}

// units

#[test]
fn unit_scales() {
    let mut header = kit_header();
    header.time_unit = "100ps".into();
    assert!(close(header.time_seconds().unwrap(), 1e-10));
    header.time_unit = "1ns".into();
    assert!(close(header.time_seconds().unwrap(), 1e-9));
    for bad in ["1xs", "ps", "", "-1ps", "0ps", "1Ps", "1psec"] {
        header.time_unit = bad.into();
        assert!(header.time_seconds().is_err(), "{bad}");
    }

    header.capacitive_load_unit = (1.0, "pf".into());
    assert!(close(header.capacitance_farads().unwrap(), 1e-12));
    header.capacitive_load_unit = (1.0, "xf".into());
    assert!(header.capacitance_farads().is_err());

    header.leakage_power_unit = "1nW".into();
    assert!(close(header.leakage_watts().unwrap(), 1e-9));
    header.leakage_power_unit = "1pJ".into();
    assert!(header.leakage_watts().is_err());

    header.voltage_unit = "1mV".into();
    assert!(close(header.voltage_volts().unwrap(), 1e-3));
    header.voltage_unit = "1".into();
    assert!(header.voltage_volts().is_err());
}

// index of a shipped cell

#[test]
fn shipped_inverter_index() {
    let (slews, loads) = shipped::shipped_index("INVx1_ASAP7_75t_R").unwrap();
    assert_eq!(slews, doubling(5.0, 7));
    assert_eq!(loads, doubling(0.72, 7));
}

#[test]
fn shipped_index_unknown_cell() {
    let message = error_text(shipped::shipped_index("nokit"));
    assert!(message.contains("nokit"), "{message}");
    let message = error_text(shipped::shipped_index("nokit_ASAP7_75t_R"));
    assert!(message.contains("nokit_ASAP7_75t_R"), "{message}");
}

#[test]
fn index_cases() {
    let path = case("index_cases.lib");
    let (slews, loads) = shipped::file_index(&path, "SHARED").unwrap().unwrap();
    assert_eq!(slews, [5.0, 10.0]);
    assert_eq!(loads, [0.72, 1.44]);

    let message = error_text(shipped::file_index(&path, "SKEWED"));
    assert!(message.contains("index_cases.lib:68:") && message.contains("fall_transition"), "{message}");

    let message = error_text(shipped::file_index(&path, "SWAPPED"));
    assert!(message.contains("swapped_2x2"), "{message}");

    let message = error_text(shipped::file_index(&path, "NORISE"));
    assert!(message.contains("no cell_rise"), "{message}");

    assert!(shipped::file_index(&path, "nokit").unwrap().is_none());
}

// LEF

#[test]
fn shipped_inverter_area() {
    assert_eq!(lef::area("INVx1_ASAP7_75t_R").unwrap(), 0.162 * 0.27);
    assert_eq!(lef::area("INVx1_ASAP7_75t_L").unwrap(), 0.162 * 0.27);
    assert_eq!(lef::area("INVx1_ASAP7_75t_SL").unwrap(), 0.162 * 0.27);
    assert!(lef::area("nokit").is_err());
    let message = error_text(lef::area("nokit_ASAP7_75t_R"));
    assert!(message.contains("no MACRO nokit_ASAP7_75t_R"), "{message}");
}

#[test]
fn lef_cases() {
    let path = case("cells.lef");
    assert_eq!(lef::cell_area(&path, "WIDE").unwrap(), 0.324 * 0.27);

    let message = error_text(lef::cell_area(&path, "nokit"));
    assert!(message.contains("cells.lef") && message.contains("no MACRO nokit"), "{message}");
    let message = error_text(lef::cell_area(&path, "NOBY"));
    assert!(message.contains("cells.lef:28:"), "{message}");
    let message = error_text(lef::cell_area(&path, "NOSIZE"));
    assert!(message.contains("cells.lef:31:") && message.contains("no SIZE"), "{message}");
    let message = error_text(lef::cell_area(&path, "TWICE"));
    assert!(message.contains("cells.lef:37:"), "{message}");
    let message = error_text(lef::cell_area(&path, "FLAT"));
    assert!(message.contains("cells.lef:41:"), "{message}");
    // the site has a SIZE of its own, which must not be taken for a macro
    assert!(lef::cell_area(&path, "coresite").is_err());

    let message = error_text(lef::cell_area(&case("unterminated.lef"), "WIDE"));
    assert!(message.contains("unterminated.lef:3:"), "{message}");
    let message = error_text(lef::cell_area(&case("nokit.lef"), "WIDE"));
    assert!(message.contains("nokit.lef"), "{message}");
}
