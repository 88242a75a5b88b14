use anyhow::{Result, bail};

use crate::ngspice::Values;

/// The two device sums of a state must agree within 1 % of the larger or 0.02 pW, whichever is
/// larger. The branch currents of the supply come in steps of 1.11e-13 A under KLU, so they are no
/// witness at these currents.
pub const AGREE_FRACTION: f64 = 0.01;
pub const AGREE_WATTS: f64 = 0.02e-12;

/// the device sum of one solution, in watts
pub fn device_sum(values: &Values) -> Result<f64> {
    let Some(&watts) = values.get("leakage_power") else {
        bail!("no leakage_power in the run's results");
    };
    if !(watts > 0.0 && watts.is_finite()) {
        bail!("the devices take {watts:e} W, not a leakage drawn by the cell");
    }
    Ok(watts)
}

/// largest difference that the rule allows between two sums
pub fn allowed(first: f64, second: f64) -> f64 {
    (AGREE_FRACTION * first.abs().max(second.abs())).max(AGREE_WATTS)
}

/// The value written for a state: the first solution's device sum, once the second agrees with it.
pub fn witnessed(first: &Values, second: &Values) -> Result<f64> {
    let (a, b) = (device_sum(first)?, device_sum(second)?);
    if !((a - b).abs() <= allowed(a, b)) {
        bail!(
            "the two solutions disagree: {:.5} pW against {:.5} pW ({:+.3} %), past 1 % or 0.02 pW",
            a * 1e12,
            b * 1e12,
            (b - a) / a * 100.0
        );
    }
    Ok(a)
}

/// A cell with a leakage state that its second solution does not confirm cannot be written at that
/// corner. The message gives every such state with its values or its failed run and both decks.
#[derive(Debug, Clone, PartialEq)]
pub struct Unwitnessed {
    pub cell: String,
    pub corner: String,
    pub states: Vec<String>,
}

impl std::fmt::Display for Unwitnessed {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} at {}: the second leakage solution does not confirm {}", self.cell, self.corner, self.states.join("; "))
    }
}

impl std::error::Error for Unwitnessed {}

/// one state's two solutions at one corner
#[derive(Clone, Debug, PartialEq)]
pub struct Reading {
    pub cell: String,
    pub state: String,
    pub corner: String,
    pub first: f64,
    pub second: f64,
}

/// the largest disagreement of two solutions over the readings of one class
#[derive(Clone, Debug, PartialEq)]
pub struct Floor {
    pub watts: f64,
    pub cell: String,
    pub state: String,
    pub corner: String,
}

/// The leakage floor of a class is the largest disagreement of its two solutions. A floor of zero
/// would pass any difference, so it is refused.
pub fn floor(readings: &[Reading]) -> Result<Floor> {
    let mut worst: Option<&Reading> = None;
    for reading in readings {
        let gap = (reading.first - reading.second).abs();
        if !gap.is_finite() {
            bail!("{} {} at {}: a disagreement that is not a number", reading.cell, reading.state, reading.corner);
        }
        if worst.is_none_or(|w| gap > (w.first - w.second).abs()) {
            worst = Some(reading);
        }
    }
    let Some(worst) = worst else {
        bail!("no leakage reading to take a floor from");
    };
    let watts = (worst.first - worst.second).abs();
    if !(watts > 0.0) {
        bail!("a leakage floor of zero is refused ({} readings agree to the last digit)", readings.len());
    }
    Ok(Floor { watts, cell: worst.cell.clone(), state: worst.state.clone(), corner: worst.corner.clone() })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sum(watts: f64) -> Values {
        Values::from([("leakage_power".to_string(), watts)])
    }

    #[test]
    fn relative_part_just_inside_and_past_in_both_orders() {
        let base = 20.0e-12;
        for (a, b) in [(base, base * 1.0099), (base * 1.0099, base)] {
            assert_eq!(witnessed(&sum(a), &sum(b)).unwrap(), a);
        }
        for (a, b) in [(base, base * 1.0102), (base * 1.0102, base)] {
            let error = witnessed(&sum(a), &sum(b)).unwrap_err().to_string();
            assert!(error.contains("disagree"), "{error}");
        }
    }

    #[test]
    fn absolute_part_just_inside_and_past_in_both_orders() {
        // at 0.5 pW one percent is 0.005 pW, so 0.02 pW decides
        let base = 0.5e-12;
        for (a, b) in [(base, base + 0.0199e-12), (base + 0.0199e-12, base)] {
            assert_eq!(witnessed(&sum(a), &sum(b)).unwrap(), a);
        }
        for (a, b) in [(base, base + 0.0201e-12), (base + 0.0201e-12, base)] {
            assert!(witnessed(&sum(a), &sum(b)).is_err());
        }
    }

    #[test]
    fn a_missing_or_unusable_sum_fails() {
        let good = sum(2.0e-12);
        let missing = Values::from([("supply_current".to_string(), 1e-12)]);
        for bad in [missing, sum(f64::NAN), sum(0.0), sum(-1e-12), sum(f64::INFINITY)] {
            assert!(witnessed(&good, &bad).is_err(), "{bad:?}");
            assert!(witnessed(&bad, &good).is_err(), "{bad:?}");
        }
    }

    fn reading(cell: &str, first: f64, second: f64) -> Reading {
        Reading { cell: cell.to_string(), state: "A=1".to_string(), corner: "tt_0p35v_m40c".to_string(), first, second }
    }

    #[test]
    fn floor_takes_the_largest_disagreement_in_either_order() {
        let readings = [reading("X", 1.00e-12, 1.01e-12), reading("Y", 5.0e-12, 4.97e-12)];
        let floor_of = |list: &[Reading]| floor(list).unwrap();
        let forward = floor_of(&readings);
        let backward = floor_of(&[readings[1].clone(), readings[0].clone()]);
        for found in [forward, backward] {
            assert_eq!(found.cell, "Y");
            assert!((found.watts - 0.03e-12).abs() < 1e-20, "{}", found.watts);
        }
    }

    #[test]
    fn a_zero_floor_and_garbled_readings_are_refused() {
        assert!(floor(&[reading("X", 1e-12, 1e-12)]).is_err());
        assert!(floor(&[]).is_err());
        assert!(floor(&[reading("X", 1e-12, 1.1e-12), reading("Y", f64::NAN, 1e-12)]).is_err());
    }
}
