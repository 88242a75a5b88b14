use serde::{Deserialize, Serialize};

use crate::logic::Sense;

/// NLDM table: index_1 is input slew (ps), index_2 is output load (fF)
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// one timing group of an output pin: a side state with its `when`, or the default arc (side = None)
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct TimingArc {
    pub related_pin: String,
    pub side: Option<Vec<(String, bool)>>,
    pub sense: Sense,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// internal energy per output edge (fJ), load energy removed
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct InputPin {
    pub name: String,
    /// fF
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct OutputPin {
    pub name: String,
    /// Liberty boolean expression over the input pins
    pub function: String,
    /// fF, the largest characterised load
    pub max_capacitance: f64,
    /// ps, the corner's last slew breakpoint
    pub max_transition: f64,
    pub timing: Vec<TimingArc>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct LeakageState {
    /// every input pin with its level
    pub inputs: Vec<(String, bool)>,
    /// pW
    pub value: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellTables {
    pub cell: String,
    /// um2, from the kit's LEF
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub leakage: Vec<LeakageState>,
    /// pW, mean over every input state
    pub cell_leakage_power: f64,
}
