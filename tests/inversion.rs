use shard::inversion::{self, ArcInversion};

fn supplies() -> Vec<f64> {
    inversion::sweep(0.60, 0.80, 0.01)
}

#[test]
fn a_sweep_holds_its_ends_in_whole_steps() {
    let list = inversion::sweep(0.35, 0.90, 0.005);
    assert_eq!(list.len(), 111);
    assert_eq!((list[0], list[110]), (0.35, 0.9));
    assert_eq!(inversion::sweep(0.353, 0.371, 0.01), vec![0.36, 0.37]);
}

#[test]
fn the_crossing_between_sweep_points_is_found_in_either_order_of_the_temperatures() {
    // straight delays crossing at 10 / 14.4 V, between 0.69 and 0.70 V
    let s = supplies();
    let cold: Vec<f64> = s.iter().map(|v| 50.0 - 50.0 * v).collect();
    let hot: Vec<f64> = s.iter().map(|v| 40.0 - 35.6 * v).collect();
    let hot_less_cold: Vec<f64> = hot.iter().zip(&cold).map(|(h, c)| h - c).collect();
    let cold_less_hot: Vec<f64> = cold.iter().zip(&hot).map(|(c, h)| c - h).collect();
    for difference in [&hot_less_cold, &cold_less_hot] {
        let found = inversion::crossings(&s, difference).unwrap();
        assert_eq!(found.len(), 1);
        assert!((found[0] - 10.0 / 14.4).abs() < 1e-12, "{found:?}");
    }

    // curved delays crossing at ln(100 / 70) V, read between 10 mV samples
    let s = inversion::sweep(0.30, 0.40, 0.01);
    let difference: Vec<f64> = s.iter().map(|v| 70.0 * (-4.0 * v).exp() - 100.0 * (-5.0 * v).exp()).collect();
    let found = inversion::crossings(&s, &difference).unwrap();
    assert_eq!(found.len(), 1);
    assert!((found[0] - (100.0f64 / 70.0).ln()).abs() < 2e-4, "{found:?}");
}

#[test]
fn no_crossing_and_garbled_samples() {
    let s = supplies();
    let apart: Vec<f64> = s.iter().map(|v| 1.0 + v).collect();
    assert!(inversion::crossings(&s, &apart).unwrap().is_empty());
    assert!(inversion::crossings(&s, &apart[1..]).is_err());
    let mut broken = apart.clone();
    broken[3] = f64::NAN;
    assert!(inversion::crossings(&s, &broken).is_err());
    let mut falling = s.clone();
    falling.swap(2, 3);
    assert!(inversion::crossings(&falling, &apart).is_err());
}

#[test]
fn the_interval_is_where_the_difference_lies_within_its_allowance() {
    let s = supplies();
    let crossing = 0.6937;
    let allowance = vec![0.02; s.len()];
    for sign in [1.0, -1.0] {
        let difference: Vec<f64> = s.iter().map(|v| sign * (v - crossing)).collect();
        let (low, high, open) = inversion::interval(&s, &difference, &allowance, crossing).unwrap();
        assert!((low - 0.6737).abs() < 1e-12 && (high - 0.7137).abs() < 1e-12 && !open, "{low} {high}");
    }

    // an allowance wider than the sweep leaves the interval open at that end
    let difference: Vec<f64> = s.iter().map(|v| v - crossing).collect();
    let (_, high, open) = inversion::interval(&s, &difference, &vec![0.2; s.len()], crossing).unwrap();
    assert!(open && high == 0.8);

    // no allowance: the crossing alone
    let (low, high, open) = inversion::interval(&s, &difference, &vec![0.0; s.len()], crossing).unwrap();
    assert!((low - crossing).abs() < 1e-12 && (high - crossing).abs() < 1e-12 && !open, "{low} {high}");

    assert!(inversion::interval(&s, &difference, &vec![0.02; s.len()], 0.95).is_err());
    assert!(inversion::interval(&s, &difference, &vec![-0.02; s.len()], crossing).is_err());
}

fn row(cell: &str, point: f64) -> ArcInversion {
    ArcInversion {
        cell: cell.to_string(),
        arc: "A to Y".to_string(),
        table: "cell_fall",
        class: ("cell_fall".to_string(), 1),
        inverted: vec![0.35, 0.355],
        point: Some(point),
        interval: Some((point - 0.01, point + 0.01, false)),
        error: 0.01,
        error_at: "0.7 V".to_string(),
    }
}

#[test]
fn the_class_median_is_found_in_either_order() {
    let rows = vec![row("INVx1_ASAP7_75t_R", 0.70), row("NAND2xp5_ASAP7_75t_R", 0.66), row("BUFx2_ASAP7_75t_R", 0.74)];
    let mut reversed = rows.clone();
    reversed.reverse();
    for list in [rows, reversed] {
        let medians = inversion::class_medians(&list);
        assert_eq!(medians.len(), 1);
        assert_eq!((medians[0].0.cell.as_str(), medians[0].1), ("INVx1_ASAP7_75t_R", 3));
    }
    assert_eq!(inversion::ranges(&[0.35, 0.355, 0.36, 0.50], 0.005), "0.350-0.360 0.500");
    assert_eq!(inversion::ranges(&[], 0.005), "none");
}
