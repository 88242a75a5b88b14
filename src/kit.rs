use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Flavour {
    R,
    L,
    SL,
}

impl Flavour {
    pub fn of_cell(cell: &str) -> Result<Flavour> {
        let suffix = cell.rsplit("_ASAP7_75t_").next().unwrap_or("");
        if !cell.contains("_ASAP7_75t_") {
            bail!("{cell}: not an ASAP7 cell name (expected NAME_ASAP7_75t_R, _L or _SL)");
        }
        Flavour::from_name(suffix).with_context(|| format!("{cell}: no flavour"))
    }

    pub fn from_name(name: &str) -> Result<Flavour> {
        match name {
            "R" => Ok(Flavour::R),
            "L" => Ok(Flavour::L),
            "SL" => Ok(Flavour::SL),
            other => bail!("unknown flavour {other} (R, L or SL)"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::SL => "SL",
        }
    }

    /// threshold name used in the shipped Liberty file names
    pub fn vt(self) -> &'static str {
        match self {
            Flavour::R => "RVT",
            Flavour::L => "LVT",
            Flavour::SL => "SLVT",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Process {
    TT,
}

impl Process {
    pub fn parse(text: &str) -> Result<Process> {
        match text.to_ascii_uppercase().as_str() {
            "TT" => Ok(Process::TT),
            other => bail!("process '{other}' is not characterised in this release (TT only)"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Process::TT => "tt",
        }
    }

    pub fn model_card(self) -> &'static str {
        match self {
            Process::TT => "7nm_TT.pm",
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub process: Process,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    pub const REFERENCE: Corner = Corner { process: Process::TT, vdd: 0.7, temp: 25.0 };

    pub fn new(process: Process, vdd: f64, temp: f64) -> Result<Corner> {
        if !(0.2..=1.2).contains(&vdd) {
            bail!("supply {vdd} V is outside what the kit's models accept (0.2 to 1.2 V)");
        }
        if !(-55.0..=175.0).contains(&temp) {
            bail!("temperature {temp} C is outside what the kit's models accept (-55 to 175 C)");
        }
        Ok(Corner { process, vdd, temp })
    }

    pub fn is_reference(&self) -> bool {
        self.process == Process::TT && (self.vdd - 0.7).abs() < 1e-9 && (self.temp - 25.0).abs() < 1e-9
    }

    /// `tt` at the reference corner, else `tt_0p50v_0c`, `tt_0p80v_m40c`
    pub fn name(&self) -> String {
        if self.is_reference() {
            return self.process.name().to_string();
        }
        let mut volts = format!("{:.2}", self.vdd);
        if (volts.parse::<f64>().unwrap_or(f64::NAN) - self.vdd).abs() > 1e-9 {
            volts = format_number(self.vdd);
        }
        let volts = volts.replace('.', "p");
        let temp = if self.temp < 0.0 {
            format!("m{}", format_number(-self.temp))
        } else {
            format_number(self.temp)
        };
        format!("{}_{}v_{}c", self.process.name(), volts, temp.replace('.', "p"))
    }

    /// operating conditions name in the kit's own style
    pub fn conditions_name(&self) -> String {
        let volts = format_number(self.vdd).replace('.', "P");
        let temp = if self.temp < 0.0 {
            format!("M{}", format_number(-self.temp))
        } else {
            format_number(self.temp)
        };
        format!("PVT_{}V_{}C", volts, temp.replace('.', "P"))
    }
}

pub fn format_number(value: f64) -> String {
    let text = format!("{value:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

fn env_dir(name: &str) -> Result<PathBuf> {
    let value = std::env::var(name).with_context(|| format!("${name} is not set"))?;
    Ok(PathBuf::from(value))
}

pub fn pdk_root() -> Result<PathBuf> {
    env_dir("PDK_ROOT")
}

pub fn flow_home() -> Result<PathBuf> {
    env_dir("FLOW_HOME")
}

fn existing(path: PathBuf) -> Result<PathBuf> {
    if !path.is_file() {
        bail!("kit file {} is missing", path.display());
    }
    Ok(path)
}

pub fn netlist_path(flavour: Flavour) -> Result<PathBuf> {
    existing(pdk_root()?.join(format!("asap7/netlist/asap7sc7p5t_28_{}.sp", flavour.name())))
}

pub fn model_path(process: Process) -> Result<PathBuf> {
    existing(pdk_root()?.join("asap7/models/ngspice").join(process.model_card()))
}

pub fn osdi_path() -> Result<PathBuf> {
    existing(pdk_root()?.join("asap7/models/osdi/bsimcmg.osdi"))
}

pub fn lef_path(flavour: Flavour) -> Result<PathBuf> {
    existing(flow_home()?.join(format!(
        "platforms/asap7/lef/asap7sc7p5t_28_{}_1x_220121a.lef",
        flavour.name()
    )))
}

/// the shipped TT Liberty files of a flavour, one per cell group
pub fn liberty_paths(flavour: Flavour) -> Result<Vec<PathBuf>> {
    let dir = flow_home()?.join("platforms/asap7/lib/NLDM");
    let mut found = Vec::new();
    for group in ["INVBUF", "SIMPLE", "AO", "OA"] {
        let prefix = format!("asap7sc7p5t_{group}_{}_TT_nldm_", flavour.vt());
        let entries = std::fs::read_dir(&dir).with_context(|| format!("reading {}", dir.display()))?;
        for entry in entries {
            let path = entry?.path();
            let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("");
            if name.starts_with(&prefix) && name.ends_with(".lib.gz") {
                found.push(path);
            }
        }
    }
    if found.is_empty() {
        bail!("no shipped TT Liberty for flavour {} in {}", flavour.name(), dir.display());
    }
    found.sort();
    Ok(found)
}

pub fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_names() {
        assert_eq!(Corner::REFERENCE.name(), "tt");
        let low = Corner::new(Process::TT, 0.5, 0.0).unwrap();
        assert_eq!(low.name(), "tt_0p50v_0c");
        let cold = Corner::new(Process::TT, 0.375, -40.0).unwrap();
        assert_eq!(cold.name(), "tt_0p375v_m40c");
        assert_eq!(Corner::REFERENCE.conditions_name(), "PVT_0P7V_25C");
        assert_eq!(cold.conditions_name(), "PVT_0P375V_M40C");
    }

    #[test]
    fn flavour_from_name() {
        assert_eq!(Flavour::of_cell("AOI22xp5_ASAP7_75t_SL").unwrap(), Flavour::SL);
        assert!(Flavour::of_cell("INVx1_nokit").is_err());
        assert!(Flavour::of_cell("INVx1_ASAP7_75t_Q").is_err());
    }

    #[test]
    fn corner_out_of_range() {
        assert!(Corner::new(Process::TT, 3.0, 25.0).is_err());
        assert!(Corner::new(Process::TT, 0.7, 400.0).is_err());
        assert!(Process::parse("nokit").is_err());
    }
}
