//! Figures of the transient testbenches from their waveform files.

use crate::spec::{self, GyroSpec, Spec};
use anyhow::{anyhow, bail, Context, Result};
use std::io::Write;
use std::path::{Path, PathBuf};

/// Options of `waspik measure`.
#[derive(Debug, Clone)]
pub struct Options {
    pub file: PathBuf,
    pub figures: Vec<String>,
    pub spec: PathBuf,
    pub carrier_hz: Option<f64>,
    pub vdd: Option<f64>,
    pub ripple_hz: f64,
    /// the bias testbench's run at tt and 27 C, against which current_ratio is taken
    pub typical: Option<PathBuf>,
}

/// Two rows of dcs within this many fF belong to one level.
pub const LEVEL_TOLERANCE_FF: f64 = 0.01;

/// The longest gap between two states of the control table.
pub const TABLE_GAP_S: f64 = 1e-6;

/// The carrier periods after the first capture phase that the control table covers.
pub const TABLE_PERIODS: f64 = 8.0;

/// The fewest states in the control table's window.
pub const TABLE_STATES: usize = 16;

/// A single-bin amplitude below this many volts has no phase.
pub const LEAST_AMPLITUDE_V: f64 = 1e-9;

/// The highest PSRR that the command reports, in dB.
pub const PSRR_CAP_DB: f64 = 200.0;

/// The bias cell's output pins, as the bias testbenches name their current columns.
pub const BIAS_OUTPUTS: [&str; 5] = ["ca", "gain", "buffer", "pdet", "ctrl"];

/// The bias testbenches' figures are means over this window at the end of the file, and a file
/// must be at least twice as long.
pub const BIAS_WINDOW_S: f64 = 10e-6;

/// vcm_dump is back when it stays within this band of its level before the dump, which is its
/// mean over RECOVERY_LEVEL_S before the switch closes.
pub const RECOVERY_BAND_V: f64 = 1e-3;
pub const RECOVERY_LEVEL_S: f64 = 1e-6;

/// An output current has started when it stays within this fraction of its final value.
pub const START_BAND: f64 = 0.01;

/// The gain testbench's columns besides time.
pub const GAIN_COLUMNS: [&str; 6] = ["ca_out", "amp", "vcm", "reset", "cin_i", "cfb_i"];

/// amp's level at an opening is fitted over each capture from this long after the opening, when
/// the switch's charge has settled, to this long before the reset closes.
pub const GAIN_FIT_SKIP_S: f64 = 5e-6;

/// The fewest samples in a capture's fit.
pub const GAIN_FIT_SAMPLES: usize = 20;

/// A capture whose sample of ca_out is this far from the one before follows the testbench's DC
/// move, and gain_rejection compares its peak with the one before.
pub const GAIN_MOVE_LEAST_V: f64 = 0.025;

/// The stage has settled after a move in reset when amp stays within this fraction of the move.
pub const GAIN_SETTLE_BAND: f64 = 0.01;

/// amp's move is read up to this long before the opening, clear of the switch's charge.
pub const GAIN_SETTLE_GUARD_S: f64 = 0.1e-6;

/// amp must have held within the band for this long before the opening, so that a slow tail is
/// not judged against its own end.
pub const GAIN_SETTLE_HOLD_S: f64 = 10e-6;

/// The ctrl testbench's columns for the gain stage's reset and the comparator's trip point.
pub const TRIP_COLUMNS: [&str; 3] = ["drv", "vcm", "gain_reset"];

/// A fall of gain_reset belongs to a falling crossing of drv when it lies within this fraction
/// of a carrier period of the crossing, on either side.
pub const RESET_WINDOW: f64 = 0.25;

/// A length or a count of periods that comes out of floating-point arithmetic this little short
/// of a whole number still counts as whole.
const SLACK: f64 = 1e-9;

/// What the figures take from the specification and the command line. Capacitances are in fF,
/// as the testbench writes dcs at 1 V per fF, and the full-scale gain is in V per fF.
#[derive(Clone, Debug, PartialEq)]
pub struct Setting {
    pub carrier_hz: f64,
    pub dcs_min: f64,
    pub dcs_max: f64,
    pub full_scale_gain: f64,
    pub vdd: f64,
    pub ripple_hz: f64,
    /// the level of vcm that the specification's drive reference sits on, in V
    pub vcm: f64,
}

impl Setting {
    /// The setting of a front-end specification, with the carrier from the specification unless
    /// `carrier_hz` is given.
    pub fn new(spec: &GyroSpec, carrier_hz: Option<f64>, vdd: f64, ripple_hz: f64) -> Result<Setting> {
        let carrier_hz = carrier_hz.unwrap_or(spec.sensor.carrier);
        for (name, value) in [("the carrier", carrier_hz), ("vdd", vdd), ("the ripple frequency", ripple_hz)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{name} = {value}: must be a positive number");
            }
        }
        Ok(Setting {
            carrier_hz,
            dcs_min: spec.sensor.dcs_min * 1e15,
            dcs_max: spec.sensor.dcs_max * 1e15,
            full_scale_gain: spec.output.fs_gain * 1e-15,
            vdd,
            ripple_hz,
            vcm: spec.drive_reference.offset_v,
        })
    }

    /// The carrier period T.
    pub fn period(&self) -> f64 {
        1.0 / self.carrier_hz
    }

    /// The logic threshold, vdd/2.
    pub fn threshold(&self) -> f64 {
        self.vdd / 2.0
    }

    /// The nominal span of pout from dcs_min to dcs_max, in V.
    pub fn nominal_span(&self) -> f64 {
        self.full_scale_gain * (self.dcs_max - self.dcs_min)
    }
}

/// The figures of `waspik measure`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    NonlinPct,
    GainMvFf,
    IddUa,
    DroopMv,
    SettlePeriods,
    TableOk,
    GapNs,
    PeakInCapture,
    PhaseDeg,
    PsrrDb,
    CurrentRatio,
    VcmErrorMv,
    DumpOffsetMv,
    SupplyUa,
    RecoveryUs,
    KickMv,
    StartUs,
    GainRatio,
    GainOffsetMv,
    GainRejectionMv,
    GainSettleUs,
    ResetDelayNs,
    TripErrorMv,
    ChatterEdges,
    PeriodSupplyUa,
}

impl Figure {
    pub const ALL: [Figure; 25] = [
        Figure::NonlinPct,
        Figure::GainMvFf,
        Figure::IddUa,
        Figure::DroopMv,
        Figure::SettlePeriods,
        Figure::TableOk,
        Figure::GapNs,
        Figure::PeakInCapture,
        Figure::PhaseDeg,
        Figure::PsrrDb,
        Figure::CurrentRatio,
        Figure::VcmErrorMv,
        Figure::DumpOffsetMv,
        Figure::SupplyUa,
        Figure::RecoveryUs,
        Figure::KickMv,
        Figure::StartUs,
        Figure::GainRatio,
        Figure::GainOffsetMv,
        Figure::GainRejectionMv,
        Figure::GainSettleUs,
        Figure::ResetDelayNs,
        Figure::TripErrorMv,
        Figure::ChatterEdges,
        Figure::PeriodSupplyUa,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Figure::NonlinPct => "nonlin_pct",
            Figure::GainMvFf => "gain_mv_ff",
            Figure::IddUa => "idd_ua",
            Figure::DroopMv => "droop_mv",
            Figure::SettlePeriods => "settle_periods",
            Figure::TableOk => "table_ok",
            Figure::GapNs => "gap_ns",
            Figure::PeakInCapture => "peak_in_capture",
            Figure::PhaseDeg => "phase_deg",
            Figure::PsrrDb => "psrr_db",
            Figure::CurrentRatio => "current_ratio",
            Figure::VcmErrorMv => "vcm_error_mv",
            Figure::DumpOffsetMv => "dump_offset_mv",
            Figure::SupplyUa => "supply_ua",
            Figure::RecoveryUs => "recovery_us",
            Figure::KickMv => "kick_mv",
            Figure::StartUs => "start_us",
            Figure::GainRatio => "gain_ratio",
            Figure::GainOffsetMv => "gain_offset_mv",
            Figure::GainRejectionMv => "gain_rejection_mv",
            Figure::GainSettleUs => "gain_settle_us",
            Figure::ResetDelayNs => "reset_delay_ns",
            Figure::TripErrorMv => "trip_error_mv",
            Figure::ChatterEdges => "chatter_edges",
            Figure::PeriodSupplyUa => "period_supply_ua",
        }
    }

    pub fn from_name(name: &str) -> Option<Figure> {
        Figure::ALL.into_iter().find(|figure| figure.name() == name)
    }

    /// The columns that the figure reads, besides time.
    pub fn columns(self) -> &'static [&'static str] {
        match self {
            Figure::NonlinPct | Figure::GainMvFf => &["pout", "dcs"],
            Figure::IddUa => &["idd", "dcs"],
            Figure::DroopMv => &["pout", "p1", "p2"],
            Figure::SettlePeriods => &["pout", "amp", "vcm", "dcs"],
            Figure::TableOk | Figure::GapNs => &["clk", "p1", "p2", "dclk", "rst_n"],
            Figure::PeakInCapture => &["amp", "clk"],
            Figure::PhaseDeg => &["ref", "out"],
            Figure::PsrrDb => &["vdd", "pout"],
            Figure::CurrentRatio | Figure::StartUs => &BIAS_OUTPUTS,
            Figure::VcmErrorMv => &["vcm"],
            Figure::DumpOffsetMv => &["vcm", "vcm_dump"],
            Figure::SupplyUa => &["idd"],
            Figure::RecoveryUs => &["vcm_dump", "join"],
            Figure::KickMv => &["vcm", "join"],
            Figure::GainRatio | Figure::GainOffsetMv | Figure::GainRejectionMv | Figure::GainSettleUs => &GAIN_COLUMNS,
            Figure::ResetDelayNs => &["drv", "vcm", "gain_reset", "rst_n"],
            Figure::TripErrorMv | Figure::ChatterEdges => &TRIP_COLUMNS,
            Figure::PeriodSupplyUa => &["idd", "rst_n"],
        }
    }

    /// The value for a degenerate waveform, which fails the specification's limit.
    pub fn failing(self) -> f64 {
        match self {
            Figure::NonlinPct => 100.0,
            Figure::GainMvFf => 0.0,
            Figure::IddUa => 1e6,
            Figure::DroopMv => 1000.0,
            Figure::SettlePeriods => 1000.0,
            Figure::TableOk => 0.0,
            Figure::GapNs => 0.0,
            Figure::PeakInCapture => 0.0,
            Figure::PhaseDeg => 180.0,
            Figure::PsrrDb => 0.0,
            Figure::CurrentRatio => 0.0,
            Figure::VcmErrorMv => 1000.0,
            Figure::DumpOffsetMv => 1000.0,
            Figure::SupplyUa => 1e6,
            Figure::RecoveryUs => 1000.0,
            Figure::KickMv => 1000.0,
            Figure::StartUs => 1000.0,
            Figure::GainRatio => 0.0,
            Figure::GainOffsetMv => 1000.0,
            Figure::GainRejectionMv => 1000.0,
            Figure::GainSettleUs => 1000.0,
            Figure::ResetDelayNs => 1000.0,
            Figure::TripErrorMv => 1000.0,
            Figure::ChatterEdges => 0.0,
            Figure::PeriodSupplyUa => 1e6,
        }
    }
}

/// The columns of a file that wrdata wrote with wr_singlescale and wr_vecnames set.
#[derive(Clone, Debug, PartialEq)]
pub struct Waveform {
    pub file: String,
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Waveform {
    pub fn read(path: &Path) -> Result<Waveform> {
        let text = std::fs::read_to_string(path).with_context(|| format!("no waveform file {}", path.display()))?;
        Waveform::parse(&text, &path.display().to_string())
    }

    /// Reads the header and the rows. Blank lines are skipped. Every row must hold one number
    /// per column, and time must rise from row to row.
    pub fn parse(text: &str, file: &str) -> Result<Waveform> {
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line)).filter(|(_, line)| !line.trim().is_empty());
        let Some((header_line, header)) = lines.next() else { bail!("{file}: empty, so no header") };
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names[0].parse::<f64>().is_ok() {
            bail!("{file}: line {header_line}: no header naming the columns, but a row of numbers");
        }
        if names[0] != "time" {
            bail!("{file}: line {header_line}: the first column is {:?}, not time", names[0]);
        }
        for (index, name) in names.iter().enumerate() {
            if names[..index].contains(name) {
                bail!("{file}: line {header_line}: the header names column {name:?} twice");
            }
        }
        let mut columns = vec![Vec::new(); names.len()];
        let mut last_time = f64::NEG_INFINITY;
        for (number, line) in lines {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                bail!("{file}: line {number} has {} fields, not the {} columns of the header", fields.len(), names.len());
            }
            for (column, field) in fields.iter().enumerate() {
                let value: f64 = field.parse().map_err(|_| anyhow!("{file}: line {number}, column {}: {field:?} is not a number", names[column]))?;
                if !value.is_finite() {
                    bail!("{file}: line {number}, column {}: {field:?} is not a finite number", names[column]);
                }
                columns[column].push(value);
            }
            let time = columns[0][columns[0].len() - 1];
            if time <= last_time {
                bail!("{file}: line {number}: time {time:e} does not rise above the {last_time:e} of the row before");
            }
            last_time = time;
        }
        if columns[0].len() < 2 {
            bail!("{file}: {} rows, and a waveform needs at least two", columns[0].len());
        }
        Ok(Waveform { file: file.to_string(), names, columns })
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, name: &str) -> Result<&[f64]> {
        match self.names.iter().position(|found| found == name) {
            Some(index) => Ok(&self.columns[index]),
            None => bail!("{}: no column {name:?} (the header has {})", self.file, self.names.join(" ")),
        }
    }
}

/// The figure of a waveform; an error only when a column that it reads is missing.
pub fn measure(figure: Figure, waveform: &Waveform, setting: &Setting) -> Result<f64> {
    let time = waveform.time();
    let column = |name: &str| waveform.column(name);
    let value = match figure {
        Figure::NonlinPct => nonlin_pct(time, column("pout")?, column("dcs")?, setting),
        Figure::GainMvFf => gain_mv_ff(time, column("pout")?, column("dcs")?, setting),
        Figure::IddUa => idd_ua(time, column("idd")?, column("dcs")?, setting),
        Figure::DroopMv => droop_mv(time, column("pout")?, column("p1")?, column("p2")?, setting),
        Figure::SettlePeriods => settle_periods(time, column("pout")?, column("amp")?, column("vcm")?, column("dcs")?, setting),
        Figure::TableOk => table_ok(time, &control_columns(waveform)?, setting),
        Figure::GapNs => gap_ns(time, &control_columns(waveform)?, setting),
        Figure::PeakInCapture => peak_in_capture(time, column("amp")?, column("clk")?, setting),
        Figure::PhaseDeg => phase_deg(time, column("ref")?, column("out")?, setting),
        Figure::PsrrDb => psrr_db(time, column("vdd")?, column("pout")?, setting),
        Figure::CurrentRatio => bail!("current_ratio compares two runs; it needs the run at tt and 27 C (--typical)"),
        Figure::VcmErrorMv => vcm_error_mv(time, column("vcm")?, setting),
        Figure::DumpOffsetMv => dump_offset_mv(time, column("vcm")?, column("vcm_dump")?, setting),
        Figure::SupplyUa => supply_ua(time, column("idd")?),
        Figure::RecoveryUs => recovery_us(time, column("vcm_dump")?, column("join")?, setting),
        Figure::KickMv => kick_mv(time, column("vcm")?, column("join")?, setting),
        Figure::StartUs => start_us(time, &bias_columns(waveform)?),
        Figure::ResetDelayNs => reset_delay_ns(time, column("drv")?, column("vcm")?, column("gain_reset")?, column("rst_n")?, setting),
        Figure::TripErrorMv => trip_error_mv(time, column("drv")?, column("vcm")?, column("gain_reset")?, setting),
        Figure::ChatterEdges => chatter_edges(time, column("drv")?, column("vcm")?, column("gain_reset")?, setting),
        Figure::PeriodSupplyUa => period_supply_ua(time, column("idd")?, column("rst_n")?, setting),
        Figure::GainRatio | Figure::GainOffsetMv | Figure::GainRejectionMv | Figure::GainSettleUs => {
            let columns = gain_columns(waveform)?;
            match figure {
                Figure::GainRatio => gain_ratio(time, &columns, setting),
                Figure::GainOffsetMv => gain_offset_mv(time, &columns, setting),
                Figure::GainRejectionMv => gain_rejection_mv(time, &columns, setting),
                _ => gain_settle_us(time, &columns, setting),
            }
        }
    };
    Ok(finite_or(value, figure.failing()))
}

/// current_ratio of a run against the run at tt and 27 C; an error only when a column that it
/// reads is missing from either file.
pub fn measure_against(figure: Figure, waveform: &Waveform, typical: &Waveform) -> Result<f64> {
    if figure != Figure::CurrentRatio {
        bail!("{} takes one run, not two", figure.name());
    }
    let value = current_ratio(waveform.time(), &bias_columns(waveform)?, typical.time(), &bias_columns(typical)?);
    Ok(finite_or(value, figure.failing()))
}

fn bias_columns(waveform: &Waveform) -> Result<Vec<&[f64]>> {
    BIAS_OUTPUTS.iter().map(|name| waveform.column(name)).collect()
}

fn gain_columns(waveform: &Waveform) -> Result<Gain<'_>> {
    Ok(Gain {
        ca_out: waveform.column("ca_out")?,
        amp: waveform.column("amp")?,
        vcm: waveform.column("vcm")?,
        reset: waveform.column("reset")?,
        cin_i: waveform.column("cin_i")?,
        cfb_i: waveform.column("cfb_i")?,
    })
}

fn control_columns(waveform: &Waveform) -> Result<Control<'_>> {
    Ok(Control {
        clk: waveform.column("clk")?,
        p1: waveform.column("p1")?,
        p2: waveform.column("p2")?,
        dclk: waveform.column("dclk")?,
        rst_n: waveform.column("rst_n")?,
    })
}

/// Prints `name = value` for each figure asked for, in the order asked.
pub fn run(options: &Options) -> Result<()> {
    let figures = options
        .figures
        .iter()
        .map(|name| {
            let known: Vec<&str> = Figure::ALL.iter().map(|figure| figure.name()).collect();
            Figure::from_name(name).ok_or_else(|| anyhow!("unknown figure {name:?} (known: {})", known.join(", ")))
        })
        .collect::<Result<Vec<_>>>()?;
    let Spec::Gyro(spec) = spec::load(&options.spec)? else {
        bail!("{}: not a front-end specification, which has a [sensor] table", options.spec.display());
    };
    let vdd = match options.vdd {
        Some(vdd) => vdd,
        None => match std::env::var("SIGNOFF_VDD") {
            Ok(text) if !text.trim().is_empty() => text.trim().parse().map_err(|_| anyhow!("SIGNOFF_VDD = {text:?} is not a number"))?,
            _ => spec.supply.vdd,
        },
    };
    let setting = Setting::new(&spec, options.carrier_hz, vdd, options.ripple_hz)?;
    let path = match std::env::var_os("SIGNOFF_DIR") {
        Some(folder) if options.file.is_relative() && !folder.is_empty() => PathBuf::from(folder).join(&options.file),
        _ => options.file.clone(),
    };
    let waveform = Waveform::read(&path)?;
    let typical = match &options.typical {
        Some(file) => {
            let path = match std::env::var_os("SIGNOFF_DIR") {
                Some(folder) if file.is_relative() && !folder.is_empty() => PathBuf::from(folder).join(file),
                _ => file.clone(),
            };
            Some(Waveform::read(&path)?)
        }
        None => None,
    };
    // every column first, so that a missing one prints no figure at all
    for figure in &figures {
        for name in figure.columns() {
            waveform.column(name).with_context(|| format!("{} needs column {name}", figure.name()))?;
        }
        if *figure == Figure::CurrentRatio {
            let typical = typical.as_ref().ok_or_else(|| anyhow!("current_ratio needs the run at tt and 27 C (--typical FILE)"))?;
            for name in figure.columns() {
                typical.column(name).with_context(|| format!("{} needs column {name} in the typical run", figure.name()))?;
            }
        }
    }
    let mut lines = Vec::new();
    for figure in &figures {
        let value = match (&typical, *figure) {
            (Some(typical), Figure::CurrentRatio) => measure_against(*figure, &waveform, typical)?,
            _ => measure(*figure, &waveform, &setting)?,
        };
        lines.push(format!("{} = {}", figure.name(), format_value(value)));
    }
    let mut stdout = std::io::stdout().lock();
    for line in lines {
        writeln!(stdout, "{line}")?;
    }
    Ok(())
}

/// A figure as signoff reads it, in plain decimals unless it is very small or very large.
pub fn format_value(value: f64) -> String {
    // adding zero turns -0 into 0
    let value = value + 0.0;
    if value == 0.0 || (1e-4..1e9).contains(&value.abs()) {
        format!("{value}")
    } else {
        format!("{value:e}")
    }
}

fn finite_or(value: f64, failing: f64) -> f64 {
    if value.is_finite() {
        value
    } else {
        failing
    }
}

fn whole(length: f64, needed: f64) -> bool {
    length >= needed * (1.0 - SLACK)
}

/// The index i of the segment [time[i], time[i + 1]] that holds t, the first or last segment
/// for a t outside the file.
fn segment(time: &[f64], t: f64) -> usize {
    let after = time.partition_point(|&sample| sample <= t);
    after.clamp(1, time.len() - 1) - 1
}

/// x at t, linearly interpolated, and held at the ends of the file.
pub fn value_at(time: &[f64], x: &[f64], t: f64) -> f64 {
    let last = time.len() - 1;
    if t <= time[0] {
        return x[0];
    }
    if t >= time[last] {
        return x[last];
    }
    let i = segment(time, t);
    x[i] + (x[i + 1] - x[i]) * (t - time[i]) / (time[i + 1] - time[i])
}

/// The samples of x inside [a, b], with interpolated values at a and b; [a, b] is first clipped
/// to the file.
pub fn window(time: &[f64], x: &[f64], a: f64, b: f64) -> (Vec<f64>, Vec<f64>) {
    let a = a.max(time[0]);
    let b = b.min(time[time.len() - 1]);
    let mut times = vec![a];
    let mut values = vec![value_at(time, x, a)];
    if b > a {
        let first = time.partition_point(|&sample| sample <= a);
        let end = time.partition_point(|&sample| sample < b);
        for i in first..end {
            times.push(time[i]);
            values.push(x[i]);
        }
        times.push(b);
        values.push(value_at(time, x, b));
    }
    (times, values)
}

fn trapezoid(times: &[f64], values: &[f64]) -> f64 {
    (1..times.len()).map(|i| (times[i] - times[i - 1]) * (values[i] + values[i - 1]) / 2.0).sum()
}

/// The trapezoid integral of x over [a, b], clipped to the file.
pub fn integral(time: &[f64], x: &[f64], a: f64, b: f64) -> f64 {
    let (times, values) = window(time, x, a, b);
    trapezoid(&times, &values)
}

/// The mean of x over [a, b], clipped to the file; x at a when the window is empty.
pub fn mean(time: &[f64], x: &[f64], a: f64, b: f64) -> f64 {
    let (times, values) = window(time, x, a, b);
    let length = times[times.len() - 1] - times[0];
    if length > 0.0 {
        trapezoid(&times, &values) / length
    } else {
        values[0]
    }
}

/// The complex amplitude of x at `hz` over [a, b], as (real, imaginary): 2 / (b - a) times the
/// trapezoid integral of x(t) e^(-j 2 pi hz t). A cosine of amplitude 1 and phase phi gives
/// (cos phi, sin phi).
pub fn component(time: &[f64], x: &[f64], a: f64, b: f64, hz: f64) -> (f64, f64) {
    let (times, values) = window(time, x, a, b);
    let length = times[times.len() - 1] - times[0];
    if length <= 0.0 {
        return (0.0, 0.0);
    }
    // Subtract the mean first. On uneven steps the trapezoid rule does not cancel a constant over
    // whole periods, and the 3.3 V of vdd would leak into the bin of a 10 mV ripple.
    let offset = trapezoid(&times, &values) / length;
    let omega = 2.0 * std::f64::consts::PI * hz;
    let real: Vec<f64> = times.iter().zip(&values).map(|(t, x)| (x - offset) * (omega * t).cos()).collect();
    let imaginary: Vec<f64> = times.iter().zip(&values).map(|(t, x)| -(x - offset) * (omega * t).sin()).collect();
    (2.0 * trapezoid(&times, &real) / length, 2.0 * trapezoid(&times, &imaginary) / length)
}

/// The time at which x crosses `level` inside the segment that starts at row i.
fn crossing(time: &[f64], x: &[f64], i: usize, level: f64) -> f64 {
    time[i] + (level - x[i]) / (x[i + 1] - x[i]) * (time[i + 1] - time[i])
}

/// The times at which x rises above `threshold`.
pub fn rises(time: &[f64], x: &[f64], threshold: f64) -> Vec<f64> {
    (0..time.len() - 1).filter(|&i| x[i] <= threshold && x[i + 1] > threshold).map(|i| crossing(time, x, i, threshold)).collect()
}

/// The intervals in which x stays above `threshold`, as (start, end). An interval that is open
/// at either end of the file starts or ends there.
pub fn high_intervals(time: &[f64], x: &[f64], threshold: f64) -> Vec<(f64, f64)> {
    let mut intervals = Vec::new();
    let mut start = (x[0] > threshold).then_some(time[0]);
    for i in 0..time.len() - 1 {
        let (now, next) = (x[i] > threshold, x[i + 1] > threshold);
        if !now && next {
            start = Some(crossing(time, x, i, threshold));
        } else if now && !next {
            if let Some(begin) = start.take() {
                intervals.push((begin, crossing(time, x, i, threshold)));
            }
        }
    }
    if let Some(begin) = start {
        intervals.push((begin, time[time.len() - 1]));
    }
    intervals
}

/// A level of dcs: its value in fF, where it starts and where it ends.
#[derive(Clone, Debug, PartialEq)]
pub struct Level {
    pub value: f64,
    pub start: f64,
    pub end: f64,
}

impl Level {
    pub fn length(&self) -> f64 {
        self.end - self.start
    }

    /// The mean of x over the last period of the level.
    pub fn last_mean(&self, time: &[f64], x: &[f64], period: f64) -> f64 {
        mean(time, x, self.end - period, self.end)
    }
}

/// The levels of dcs. A level is a maximal run of rows within 0.01 fF of the run's first value;
/// runs shorter than half a period, the ramps between levels, are dropped. Each kept level ends
/// where the next one starts, and the last one at the end of the file.
pub fn levels(time: &[f64], dcs: &[f64], period: f64) -> Vec<Level> {
    let mut runs = Vec::new();
    let mut first = 0;
    for i in 1..=time.len() {
        if i == time.len() || (dcs[i] - dcs[first]).abs() > LEVEL_TOLERANCE_FF {
            if time[i - 1] - time[first] >= period / 2.0 {
                runs.push((dcs[first], time[first]));
            }
            first = i;
        }
    }
    let last_time = time[time.len() - 1];
    (0..runs.len())
        .map(|k| Level { value: runs[k].0, start: runs[k].1, end: runs.get(k + 1).map_or(last_time, |next| next.1) })
        .collect()
}

/// The last level at `value`, within 0.01 fF.
fn last_at(levels: &[Level], value: f64) -> Option<&Level> {
    levels.iter().rev().find(|level| (level.value - value).abs() <= LEVEL_TOLERANCE_FF)
}

/// The levels of at least one period, each with the mean of pout over its last period, and the
/// means at dcs_min and dcs_max when both levels are there.
struct LevelMeans {
    means: Vec<(f64, f64)>,
    ends: Option<(f64, f64)>,
}

fn level_means(time: &[f64], pout: &[f64], dcs: &[f64], setting: &Setting) -> LevelMeans {
    let period = setting.period();
    let used: Vec<Level> = levels(time, dcs, period).into_iter().filter(|level| whole(level.length(), period)).collect();
    let ends = match (last_at(&used, setting.dcs_min), last_at(&used, setting.dcs_max)) {
        (Some(low), Some(high)) => Some((low.last_mean(time, pout, period), high.last_mean(time, pout, period))),
        _ => None,
    };
    let means = used.iter().map(|level| (level.value, level.last_mean(time, pout, period))).collect();
    LevelMeans { means, ends }
}

/// The greatest distance of a level's pout from the line through the levels at dcs_min and
/// dcs_max, in % of the span between them; 100 without both levels or with a span below half
/// the nominal one.
pub fn nonlin_pct(time: &[f64], pout: &[f64], dcs: &[f64], setting: &Setting) -> f64 {
    let failing = Figure::NonlinPct.failing();
    let LevelMeans { means, ends: Some((low, high)) } = level_means(time, pout, dcs, setting) else { return failing };
    // a span of the wrong sign falls below this as well
    let span = high - low;
    if span < setting.nominal_span() / 2.0 {
        return failing;
    }
    let slope = span / (setting.dcs_max - setting.dcs_min);
    let worst = means.iter().map(|(value, p)| (p - (low + slope * (value - setting.dcs_min))).abs()).fold(0.0, f64::max);
    finite_or(worst / span * 100.0, failing)
}

/// The full-scale gain from the levels at dcs_min and dcs_max, in mV/fF; 0 without both.
pub fn gain_mv_ff(time: &[f64], pout: &[f64], dcs: &[f64], setting: &Setting) -> f64 {
    let Some((low, high)) = level_means(time, pout, dcs, setting).ends else { return Figure::GainMvFf.failing() };
    finite_or((high - low) / (setting.dcs_max - setting.dcs_min) * 1000.0, Figure::GainMvFf.failing())
}

/// The mean current from vdd over the last four periods of the level at dcs_max, in uA. idd is
/// i(vdd), negative while the source supplies current.
pub fn idd_ua(time: &[f64], idd: &[f64], dcs: &[f64], setting: &Setting) -> f64 {
    let failing = Figure::IddUa.failing();
    let period = setting.period();
    let levels = levels(time, dcs, period);
    let Some(level) = last_at(&levels, setting.dcs_max) else { return failing };
    if !whole(level.length(), 4.0 * period) {
        return failing;
    }
    finite_or(-mean(time, idd, level.end - 4.0 * period, level.end) * 1e6, failing)
}

/// The hold intervals, where p1 and p2 are both at or below the threshold between two share
/// pulses, as (start, end). The stretches before the first pulse and after the last are not
/// hold intervals.
pub fn hold_intervals(time: &[f64], p1: &[f64], p2: &[f64], threshold: f64) -> Vec<(f64, f64)> {
    let share = |i: usize| p1[i] > threshold || p2[i] > threshold;
    let mut intervals = Vec::new();
    let mut start = None;
    for i in 0..time.len() - 1 {
        let pulses = [p1, p2];
        if share(i) && !share(i + 1) {
            // the hold starts when the last pulse has fallen
            let fall = pulses.iter().filter(|pulse| pulse[i] > threshold).map(|pulse| crossing(time, pulse, i, threshold)).fold(f64::NEG_INFINITY, f64::max);
            start = Some(fall);
        } else if !share(i) && share(i + 1) {
            let rise = pulses.iter().filter(|pulse| pulse[i + 1] > threshold).map(|pulse| crossing(time, pulse, i, threshold)).fold(f64::INFINITY, f64::min);
            if let Some(begin) = start.take() {
                intervals.push((begin, rise));
            }
        }
    }
    intervals
}

/// The greatest move of pout over a hold interval, scaled to one carrier period, in mV; 1000
/// without a hold interval longer than a tenth of a period once trimmed.
pub fn droop_mv(time: &[f64], pout: &[f64], p1: &[f64], p2: &[f64], setting: &Setting) -> f64 {
    let period = setting.period();
    // trim the charge injection of the switches
    let trim = 0.02 * period;
    let mut worst: Option<f64> = None;
    for (start, end) in hold_intervals(time, p1, p2, setting.threshold()) {
        let (start, end) = (start + trim, end - trim);
        let length = end - start;
        if length <= period / 10.0 {
            continue;
        }
        // Take the magnitude. A hold node that rises is as much a hold error as one that falls,
        // and a signed fall would give a negative figure, which signoff fails against a lone
        // maximum anyway.
        let change = value_at(time, pout, end) - value_at(time, pout, start);
        let figure = change.abs() * period / length * 1000.0;
        worst = Some(worst.map_or(figure, |worst: f64| worst.max(figure)));
    }
    finite_or(worst.unwrap_or(Figure::DroopMv.failing()), Figure::DroopMv.failing())
}

/// The settled value of pout in a level: over the last period, mean(vcm) + pp/2 + mean(pout) -
/// max(amp), with pp the peak-to-peak of amp. This takes the slow baseline offset of amp out of
/// the final value, so that the decay of the baseline counts as settling.
pub fn final_value(time: &[f64], pout: &[f64], amp: &[f64], vcm: &[f64], level: &Level, period: f64) -> f64 {
    let (start, end) = (level.end - period, level.end);
    let (_, values) = window(time, amp, start, end);
    let highest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let lowest = values.iter().copied().fold(f64::INFINITY, f64::min);
    let offset = mean(time, pout, start, end) - highest;
    mean(time, vcm, start, end) + (highest - lowest) / 2.0 + offset
}

/// The last time in [start, end] at which |x - target| exceeds band, with the crossing of the
/// band interpolated; None when x stays inside.
pub fn last_outside(time: &[f64], x: &[f64], start: f64, end: f64, target: f64, band: f64) -> Option<f64> {
    let (times, values) = window(time, x, start, end);
    let outside = |value: f64| (value - target).abs() > band;
    let j = (0..values.len()).rev().find(|&j| outside(values[j]))?;
    if j == values.len() - 1 {
        return Some(times[j]);
    }
    let edge = target + band * (values[j] - target).signum();
    Some(times[j] + (edge - values[j]) / (values[j + 1] - values[j]) * (times[j + 1] - times[j]))
}

/// The settling time of the step into each level after the first, in carrier periods, and the
/// greatest of them; 1000 without a step.
pub fn settle_periods(time: &[f64], pout: &[f64], amp: &[f64], vcm: &[f64], dcs: &[f64], setting: &Setting) -> f64 {
    let failing = Figure::SettlePeriods.failing();
    let period = setting.period();
    let levels = levels(time, dcs, period);
    if levels.len() < 2 {
        return failing;
    }
    let finals: Vec<f64> = levels.iter().map(|level| final_value(time, pout, amp, vcm, level, period)).collect();
    let mut worst: f64 = 0.0;
    for k in 1..levels.len() {
        let level = &levels[k];
        let whole_window = level.length() / period;
        let step = (finals[k] - finals[k - 1]).abs();
        let nominal = setting.full_scale_gain * (level.value - levels[k - 1].value).abs();
        let settle = if step < nominal / 2.0 {
            whole_window
        } else {
            match last_outside(time, pout, level.start, level.end, finals[k], 0.01 * step) {
                None => 0.0,
                Some(moment) if moment >= level.end - period => whole_window,
                Some(moment) => (moment - level.start) / period,
            }
        };
        worst = worst.max(settle);
    }
    finite_or(worst, failing)
}

/// The columns of the control table.
#[derive(Clone, Copy, Debug)]
pub struct Control<'a> {
    pub clk: &'a [f64],
    pub p1: &'a [f64],
    pub p2: &'a [f64],
    pub dclk: &'a [f64],
    pub rst_n: &'a [f64],
}

/// A state of the control table: A and C are the capture phase (clk high) with dclk high and
/// low, B is P1 and D is P2.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum State {
    A,
    B,
    C,
    D,
}

/// A high interval of clk, p1 or p2, with whether dclk is high at its middle.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Interval {
    pub state: State,
    pub start: f64,
    pub end: f64,
    pub dclk_high: bool,
}

/// The high intervals of clk, p1 and p2 that start in the window of eight carrier periods from
/// the first rise of clk after rst_n rises, sorted by start; None when rst_n never rises or clk
/// never rises after it. An interval that is already high at the window's start counts too, so
/// that a pulse overlapping the first capture phase is not missed.
pub fn control_intervals(time: &[f64], control: &Control, setting: &Setting) -> Option<Vec<Interval>> {
    let threshold = setting.threshold();
    let reset = *rises(time, control.rst_n, threshold).first()?;
    let first = rises(time, control.clk, threshold).into_iter().find(|&rise| rise >= reset)?;
    let last = first + TABLE_PERIODS * setting.period();
    let mut intervals = Vec::new();
    for (column, state) in [(control.clk, State::A), (control.p1, State::B), (control.p2, State::D)] {
        for (start, end) in high_intervals(time, column, threshold) {
            let inside = start >= first && start <= last;
            let running = start < first && end > first;
            if !(inside || running) {
                continue;
            }
            let dclk_high = value_at(time, control.dclk, (start + end) / 2.0) > threshold;
            let state = match state {
                State::A if !dclk_high => State::C,
                other => other,
            };
            intervals.push(Interval { state, start, end, dclk_high });
        }
    }
    intervals.sort_by(|one, other| one.start.total_cmp(&other.start));
    Some(intervals)
}

/// 1 when the control table runs A B C D in order from A, with at least sixteen states, no
/// overlap, gaps of at most 1 us, dclk high in every P1 and low in every P2; else 0.
pub fn table_ok(time: &[f64], control: &Control, setting: &Setting) -> f64 {
    let Some(intervals) = control_intervals(time, control, setting) else { return 0.0 };
    let order = [State::A, State::B, State::C, State::D];
    let in_order = intervals.iter().enumerate().all(|(index, interval)| interval.state == order[index % 4]);
    let apart = intervals.windows(2).all(|pair| pair[1].start >= pair[0].end && pair[1].start - pair[0].end <= TABLE_GAP_S);
    let phases = intervals.iter().all(|interval| match interval.state {
        State::B => interval.dclk_high,
        State::D => !interval.dclk_high,
        _ => true,
    });
    if in_order && apart && phases && intervals.len() >= TABLE_STATES {
        1.0
    } else {
        0.0
    }
}

/// The least gap between consecutive states of the control table, in ns, negative where two
/// overlap; 0 with fewer than two states.
pub fn gap_ns(time: &[f64], control: &Control, setting: &Setting) -> f64 {
    let Some(intervals) = control_intervals(time, control, setting) else { return Figure::GapNs.failing() };
    if intervals.len() < 2 {
        return Figure::GapNs.failing();
    }
    let least = intervals.windows(2).map(|pair| pair[1].start - pair[0].end).fold(f64::INFINITY, f64::min);
    finite_or(least * 1e9, Figure::GapNs.failing())
}

/// 1 when, in every whole carrier period from the third to the last of the file, amp peaks
/// while clk is high; else 0.
pub fn peak_in_capture(time: &[f64], amp: &[f64], clk: &[f64], setting: &Setting) -> f64 {
    let period = setting.period();
    let (first, last) = (time[0], time[time.len() - 1]);
    let mut passed = 0;
    // skip the testbench's two start periods
    let mut k = 2.0;
    while (k + 1.0) * period <= last + SLACK * period {
        let (start, end) = (k * period, ((k + 1.0) * period).min(last));
        k += 1.0;
        if start < first - SLACK * period {
            continue;
        }
        let (times, values) = window(time, amp, start, end);
        let mut peak = 0;
        for j in 1..values.len() {
            if values[j] > values[peak] {
                peak = j;
            }
        }
        if value_at(time, clk, times[peak]) <= setting.threshold() {
            return 0.0;
        }
        passed += 1;
    }
    if passed > 0 {
        1.0
    } else {
        0.0
    }
}

/// An angle in degrees, wrapped into (-180, 180].
pub fn wrap_degrees(angle: f64) -> f64 {
    let angle = angle % 360.0;
    if angle > 180.0 {
        angle - 360.0
    } else if angle <= -180.0 {
        angle + 360.0
    } else {
        angle
    }
}

/// The phase of out against ref at the carrier over the last four whole periods of the file, or
/// as many as there are, in degrees; 180 without a whole period or without a signal.
pub fn phase_deg(time: &[f64], reference: &[f64], out: &[f64], setting: &Setting) -> f64 {
    let failing = Figure::PhaseDeg.failing();
    let period = setting.period();
    let last = time[time.len() - 1];
    let periods = ((last - time[0]) / period + SLACK).floor().min(4.0);
    if periods < 1.0 {
        return failing;
    }
    let start = last - periods * period;
    let (reference_real, reference_imaginary) = component(time, reference, start, last, setting.carrier_hz);
    let (out_real, out_imaginary) = component(time, out, start, last, setting.carrier_hz);
    if reference_real.hypot(reference_imaginary) < LEAST_AMPLITUDE_V || out_real.hypot(out_imaginary) < LEAST_AMPLITUDE_V {
        return failing;
    }
    let difference = out_imaginary.atan2(out_real) - reference_imaginary.atan2(reference_real);
    finite_or(wrap_degrees(difference.to_degrees()), failing)
}

/// 20 log10 of the ripple on vdd over the ripple on pout at the ripple frequency, over the
/// whole ripple periods at the end of the file, in dB; 0 without a whole period or without
/// ripple on vdd, and at most 200.
pub fn psrr_db(time: &[f64], vdd: &[f64], pout: &[f64], setting: &Setting) -> f64 {
    let failing = Figure::PsrrDb.failing();
    let last = time[time.len() - 1];
    let periods = ((last - time[0]) * setting.ripple_hz + SLACK).floor();
    if periods < 1.0 {
        return failing;
    }
    let start = last - periods / setting.ripple_hz;
    let (vdd_real, vdd_imaginary) = component(time, vdd, start, last, setting.ripple_hz);
    let (pout_real, pout_imaginary) = component(time, pout, start, last, setting.ripple_hz);
    let (supply, output) = (vdd_real.hypot(vdd_imaginary), pout_real.hypot(pout_imaginary));
    // a supply without ripple is a testbench fault, not a perfect rejection
    if supply < LEAST_AMPLITUDE_V {
        return failing;
    }
    if output <= supply * 10f64.powf(-PSRR_CAP_DB / 20.0) {
        return PSRR_CAP_DB;
    }
    finite_or((20.0 * (supply / output).log10()).min(PSRR_CAP_DB), failing)
}

/// The window of the bias figures at the end of a file, or None when the file is shorter than
/// two windows.
fn bias_window(time: &[f64]) -> Option<(f64, f64)> {
    let (first, end) = (time[0], time[time.len() - 1]);
    (end - first >= 2.0 * BIAS_WINDOW_S * (1.0 - SLACK)).then_some((end - BIAS_WINDOW_S, end))
}

/// Each output current's mean over the last window against its mean in the run at tt and 27 C,
/// and of these ratios the one farthest from 1. A typical current that is not positive, or a file
/// shorter than two windows, fails.
pub fn current_ratio(time: &[f64], outputs: &[&[f64]], typical_time: &[f64], typical: &[&[f64]]) -> f64 {
    let failing = Figure::CurrentRatio.failing();
    let (Some((start, end)), Some((typical_start, typical_end))) = (bias_window(time), bias_window(typical_time)) else { return failing };
    if outputs.is_empty() || outputs.len() != typical.len() {
        return failing;
    }
    let mut worst: Option<f64> = None;
    for (output, reference) in outputs.iter().zip(typical) {
        let reference = mean(typical_time, reference, typical_start, typical_end);
        if !(reference > 0.0) {
            return failing;
        }
        let ratio = mean(time, output, start, end) / reference;
        if !ratio.is_finite() {
            return failing;
        }
        if worst.map_or(true, |worst| (ratio - 1.0).abs() > (worst - 1.0).abs()) {
            worst = Some(ratio);
        }
    }
    worst.unwrap_or(failing)
}

/// |vcm - the specification's level| over the last window, in mV.
pub fn vcm_error_mv(time: &[f64], vcm: &[f64], setting: &Setting) -> f64 {
    match bias_window(time) {
        Some((start, end)) => (mean(time, vcm, start, end) - setting.vcm).abs() * 1e3,
        None => Figure::VcmErrorMv.failing(),
    }
}

/// vcm_dump is judged against vcm only while vcm is within this of the specification's level, so
/// that two dead outputs do not pass.
pub const DUMP_VCM_RANGE_V: f64 = 0.1;

/// |vcm_dump - vcm| over the last window, in mV; a vcm off its level by more than
/// DUMP_VCM_RANGE_V fails.
pub fn dump_offset_mv(time: &[f64], vcm: &[f64], vcm_dump: &[f64], setting: &Setting) -> f64 {
    let failing = Figure::DumpOffsetMv.failing();
    let Some((start, end)) = bias_window(time) else { return failing };
    let level = mean(time, vcm, start, end);
    if !((level - setting.vcm).abs() <= DUMP_VCM_RANGE_V) {
        return failing;
    }
    (mean(time, vcm_dump, start, end) - level).abs() * 1e3
}

/// The mean supply current into the cell over the last window, in uA.
pub fn supply_ua(time: &[f64], idd: &[f64]) -> f64 {
    match bias_window(time) {
        Some((start, end)) => mean(time, idd, start, end) * 1e6,
        None => Figure::SupplyUa.failing(),
    }
}

/// Each dump as (rise, end, level): join's rise through the threshold, the end of its window at
/// the last row before the next rise or at the end of the file, and x's level as its mean over
/// RECOVERY_LEVEL_S up to the last row before the rise, where the switch is still open. None
/// without a dump.
fn dumps(time: &[f64], x: &[f64], join: &[f64], setting: &Setting) -> Option<Vec<(f64, f64, f64)>> {
    let threshold = setting.threshold();
    let rows: Vec<usize> = (0..time.len() - 1).filter(|&i| join[i] <= threshold && join[i + 1] > threshold).collect();
    if rows.is_empty() {
        return None;
    }
    let end = time[time.len() - 1];
    Some(
        rows.iter()
            .enumerate()
            .map(|(k, &i)| {
                let until = rows.get(k + 1).map_or(end, |&next| time[next]);
                (crossing(time, join, i, threshold), until, mean(time, x, time[i] - RECOVERY_LEVEL_S, time[i]))
            })
            .collect(),
    )
}

/// For each dump, the time from the switch closing to the last time vcm_dump is outside
/// RECOVERY_BAND_V of its level before the dump, and the slowest of them, in us. A dump after
/// which vcm_dump is still outside the band when the next dump or the file ends, or a file
/// without a dump, fails.
pub fn recovery_us(time: &[f64], vcm_dump: &[f64], join: &[f64], setting: &Setting) -> f64 {
    let failing = Figure::RecoveryUs.failing();
    let Some(dumps) = dumps(time, vcm_dump, join, setting) else { return failing };
    let mut worst: f64 = 0.0;
    for (edge, until, level) in dumps {
        let recovery = match last_outside(time, vcm_dump, edge, until, level, RECOVERY_BAND_V) {
            None => 0.0,
            Some(last) if last >= until - (until - edge) * SLACK => return failing,
            Some(last) => last - edge,
        };
        worst = worst.max(recovery);
    }
    worst * 1e6
}

/// The largest move of vcm from its level before each dump, over the dump and what follows it
/// up to the next, in mV; a file without a dump fails.
pub fn kick_mv(time: &[f64], vcm: &[f64], join: &[f64], setting: &Setting) -> f64 {
    let Some(dumps) = dumps(time, vcm, join, setting) else { return Figure::KickMv.failing() };
    let mut worst: f64 = 0.0;
    for (edge, until, level) in dumps {
        let (_, values) = window(time, vcm, edge, until);
        for value in values {
            worst = worst.max((value - level).abs());
        }
    }
    worst * 1e3
}

/// The time from the start of the file after which every output current stays within
/// START_BAND of its final value, its mean over the last window, in us. An output whose final
/// value is not positive, one still outside the band in the last window, or a file shorter than
/// two windows fails.
pub fn start_us(time: &[f64], outputs: &[&[f64]]) -> f64 {
    let failing = Figure::StartUs.failing();
    let Some((start, end)) = bias_window(time) else { return failing };
    if outputs.is_empty() {
        return failing;
    }
    let mut worst: f64 = 0.0;
    for output in outputs {
        let last = mean(time, output, start, end);
        if !(last > 0.0) {
            return failing;
        }
        match last_outside(time, output, time[0], end, last, START_BAND * last) {
            None => {}
            Some(moment) if moment > start => return failing,
            Some(moment) => worst = worst.max(moment - time[0]),
        }
    }
    worst * 1e6
}

/// The gain testbench's waveforms.
pub struct Gain<'a> {
    pub ca_out: &'a [f64],
    pub amp: &'a [f64],
    pub vcm: &'a [f64],
    pub reset: &'a [f64],
    pub cin_i: &'a [f64],
    pub cfb_i: &'a [f64],
}

/// One capture half period of the gain stage, from the reset's opening to its closing.
#[derive(Clone, Debug, PartialEq)]
pub struct Capture {
    pub opening: f64,
    pub closing: f64,
    /// ca_out at the opening, which Cin samples
    pub sample: f64,
    /// ca_out's fall from the sample to its least in the capture
    pub fall: f64,
    /// amp's greatest value in the capture
    pub peak: f64,
    /// amp's level at the opening, from the fit
    pub level: f64,
}

/// Every capture that the file holds whole: a fall of reset through the logic threshold and the
/// next rise. None when a capture's fit fails.
pub fn captures(time: &[f64], gain: &Gain, setting: &Setting) -> Option<Vec<Capture>> {
    let threshold = setting.threshold();
    let reset = gain.reset;
    let mut found = Vec::new();
    let mut opening = None;
    for i in 0..time.len() - 1 {
        if reset[i] > threshold && reset[i + 1] <= threshold {
            opening = Some(crossing(time, reset, i, threshold));
        } else if reset[i] <= threshold && reset[i + 1] > threshold {
            if let Some(start) = opening.take() {
                found.push((start, crossing(time, reset, i, threshold)));
            }
        }
    }
    found.into_iter().map(|(opening, closing)| capture(time, gain, opening, closing)).collect()
}

/// amp's level at the opening is not read at the opening itself: the switch's charge settles
/// over microseconds while amp already rises with ca_out, and amp lags ca_out by the loop's time
/// constant. It is fitted instead over the capture as amp = level + g x + d x', with x = ca_out
/// minus the sample and x' its slope, so that the lag goes into d.
fn capture(time: &[f64], gain: &Gain, opening: f64, closing: f64) -> Option<Capture> {
    let sample = value_at(time, gain.ca_out, opening);
    let (_, values) = window(time, gain.ca_out, opening, closing);
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let (_, values) = window(time, gain.amp, opening, closing);
    let peak = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let (from, to) = (opening + GAIN_FIT_SKIP_S, closing - GAIN_FIT_SKIP_S);
    let mut normal = [[0.0; 4]; 3];
    let mut samples = 0;
    for i in 1..time.len() - 1 {
        if time[i] < from || time[i] > to {
            continue;
        }
        let weight = (time[i + 1] - time[i - 1]) / 2.0;
        let slope = (gain.ca_out[i + 1] - gain.ca_out[i - 1]) / (time[i + 1] - time[i - 1]);
        let row = [1.0, gain.ca_out[i] - sample, slope];
        for (j, left) in row.iter().enumerate() {
            for (k, right) in row.iter().enumerate() {
                normal[j][k] += weight * left * right;
            }
            normal[j][3] += weight * left * gain.amp[i];
        }
        samples += 1;
    }
    if samples < GAIN_FIT_SAMPLES {
        return None;
    }
    let level = solve(normal)?[0];
    Some(Capture { opening, closing, sample, fall: sample - least, peak, level })
}

/// The solution of three linear equations, each row its three coefficients and its right side,
/// by elimination with the greatest pivot; None when they are singular.
fn solve(mut rows: [[f64; 4]; 3]) -> Option<[f64; 3]> {
    for column in 0..3 {
        let pivot = (column..3).max_by(|&a, &b| rows[a][column].abs().total_cmp(&rows[b][column].abs()))?;
        rows.swap(column, pivot);
        let scale = rows.iter().map(|row| row[column].abs()).fold(0.0, f64::max);
        if !(rows[column][column].abs() > 1e-12 * scale) {
            return None;
        }
        for row in column + 1..3 {
            let factor = rows[row][column] / rows[column][column];
            for k in column..4 {
                rows[row][k] -= factor * rows[column][k];
            }
        }
    }
    let mut solution = [0.0; 3];
    for row in (0..3).rev() {
        let known: f64 = (row + 1..3).map(|k| rows[row][k] * solution[k]).sum();
        solution[row] = (rows[row][3] - known) / rows[row][row];
    }
    solution.iter().all(|value| value.is_finite()).then_some(solution)
}

/// Cin / Cfb of the arrays, the ratio of the currents of their copies on one ramp, each the mean
/// over the second half of the file; None unless both are of one sign and not nil.
pub fn array_ratio(time: &[f64], cin_i: &[f64], cfb_i: &[f64]) -> Option<f64> {
    let (start, end) = (time[0], time[time.len() - 1]);
    let middle = 0.5 * (start + end);
    let ratio = mean(time, cin_i, middle, end) / mean(time, cfb_i, middle, end);
    (ratio.is_finite() && ratio > 0.0).then_some(ratio)
}

/// amp's peak above its level at the opening over ca_out's fall from the sample, against Cin /
/// Cfb of the arrays, for each capture; the one farthest from 1. A file without a capture, a
/// capture without a fall, or arrays without a ratio fail.
pub fn gain_ratio(time: &[f64], gain: &Gain, setting: &Setting) -> f64 {
    let failing = Figure::GainRatio.failing();
    let Some(ratio) = array_ratio(time, gain.cin_i, gain.cfb_i) else { return failing };
    let Some(captures) = captures(time, gain, setting) else { return failing };
    if captures.is_empty() {
        return failing;
    }
    let mut worst: Option<f64> = None;
    for capture in &captures {
        if !(capture.fall > 0.0) {
            return failing;
        }
        let value = (capture.peak - capture.level) / capture.fall / ratio;
        if worst.map_or(true, |worst| (value - 1.0).abs() > (worst - 1.0).abs()) {
            worst = Some(value);
        }
    }
    worst.unwrap_or(failing)
}

/// amp's level at each opening against vcm there, the largest, in mV; a file without a capture
/// fails.
pub fn gain_offset_mv(time: &[f64], gain: &Gain, setting: &Setting) -> f64 {
    let failing = Figure::GainOffsetMv.failing();
    let Some(captures) = captures(time, gain, setting) else { return failing };
    if captures.is_empty() {
        return failing;
    }
    captures.iter().map(|capture| (capture.level - value_at(time, gain.vcm, capture.opening)).abs()).fold(0.0, f64::max) * 1e3
}

/// The change of amp's peak from the capture before to the capture after each move of ca_out's
/// sample by at least GAIN_MOVE_LEAST_V, the largest, in mV; a file without such a move fails.
pub fn gain_rejection_mv(time: &[f64], gain: &Gain, setting: &Setting) -> f64 {
    let failing = Figure::GainRejectionMv.failing();
    let Some(captures) = captures(time, gain, setting) else { return failing };
    let changes: Vec<f64> = captures
        .windows(2)
        .filter(|pair| (pair[1].sample - pair[0].sample).abs() >= GAIN_MOVE_LEAST_V)
        .map(|pair| (pair[1].peak - pair[0].peak).abs())
        .collect();
    if changes.is_empty() {
        return failing;
    }
    changes.into_iter().fold(0.0, f64::max) * 1e3
}

/// The time from the end of each move of ca_out in reset until amp stays within GAIN_SETTLE_BAND
/// of the move of its level just before the next opening, the slowest, in us. Each waveform is taken
/// against itself one period before, so that the sine drops out and the move is left: the move
/// ends when ca_out's difference last leaves the band about its value at the opening. A file
/// without a move, a move one period into the file or less, a move in the reset half period before
/// another, or one after which amp has not held
/// within the band for GAIN_SETTLE_HOLD_S before the opening fails.
pub fn gain_settle_us(time: &[f64], gain: &Gain, setting: &Setting) -> f64 {
    let failing = Figure::GainSettleUs.failing();
    let Some(captures) = captures(time, gain, setting) else { return failing };
    let period = setting.period();
    let mut worst: Option<f64> = None;
    for pair in captures.windows(2) {
        let moved = pair[1].sample - pair[0].sample;
        if moved.abs() < GAIN_MOVE_LEAST_V {
            continue;
        }
        let (start, end) = (pair[0].closing, pair[1].opening - GAIN_SETTLE_GUARD_S);
        if start - period < time[0] {
            return failing;
        }
        let band = GAIN_SETTLE_BAND * moved.abs();
        let (times, ca_out) = window(time, gain.ca_out, start, end);
        let (_, amp) = window(time, gain.amp, start, end);
        let before = |x: &[f64], t: f64| value_at(time, x, t - period);
        let ca_moves: Vec<f64> = times.iter().zip(&ca_out).map(|(&t, &value)| value - before(gain.ca_out, t)).collect();
        let amp_moves: Vec<f64> = times.iter().zip(&amp).map(|(&t, &value)| value - before(gain.amp, t)).collect();
        let last = |moves: &[f64]| {
            let target = moves[moves.len() - 1];
            last_outside(&times, moves, start, end, target, band)
        };
        // the period before must hold no move of its own at this phase
        if ca_moves[0].abs() > band {
            return failing;
        }
        let Some(moved_until) = last(&ca_moves) else { return failing };
        let settled = match last(&amp_moves) {
            None => 0.0,
            Some(outside) if outside > end - GAIN_SETTLE_HOLD_S => return failing,
            Some(outside) => (outside - moved_until).max(0.0),
        };
        worst = Some(worst.map_or(settled, |worst: f64| worst.max(settled)));
    }
    worst.map_or(failing, |worst| worst * 1e6)
}

/// The times at which a - b falls through zero, interpolated.
fn falling_zeros(time: &[f64], a: &[f64], b: &[f64]) -> Vec<f64> {
    let difference: Vec<f64> = a.iter().zip(b).map(|(x, y)| x - y).collect();
    (0..time.len() - 1).filter(|&i| difference[i] > 0.0 && difference[i + 1] <= 0.0).map(|i| crossing(time, &difference, i, 0.0)).collect()
}

/// The times at which a - b crosses zero in either direction, interpolated.
pub fn zeros(time: &[f64], a: &[f64], b: &[f64]) -> Vec<f64> {
    let difference: Vec<f64> = a.iter().zip(b).map(|(x, y)| x - y).collect();
    (0..time.len() - 1)
        .filter(|&i| (difference[i] > 0.0 && difference[i + 1] <= 0.0) || (difference[i] <= 0.0 && difference[i + 1] > 0.0))
        .map(|i| crossing(time, &difference, i, 0.0))
        .collect()
}

/// The times at which x crosses `threshold` in either direction.
pub fn edges(time: &[f64], x: &[f64], threshold: f64) -> Vec<f64> {
    (0..time.len() - 1)
        .filter(|&i| (x[i] <= threshold) != (x[i + 1] <= threshold))
        .map(|i| crossing(time, x, i, threshold))
        .collect()
}

/// The times at which x falls through `threshold`.
fn falls(time: &[f64], x: &[f64], threshold: f64) -> Vec<f64> {
    (0..time.len() - 1).filter(|&i| x[i] > threshold && x[i + 1] <= threshold).map(|i| crossing(time, x, i, threshold)).collect()
}

/// The delay from each falling crossing of drv through vcm after rst_n rises to the last fall of
/// gain_reset through vdd/2 within a quarter period of it, the greatest, in ns. A reset that
/// opens before the crossing gives a negative delay. A file without such a crossing, or a
/// crossing without a fall of gain_reset near it, fails.
pub fn reset_delay_ns(time: &[f64], drv: &[f64], vcm: &[f64], gain_reset: &[f64], rst_n: &[f64], setting: &Setting) -> f64 {
    let failing = Figure::ResetDelayNs.failing();
    let threshold = setting.threshold();
    let Some(&released) = rises(time, rst_n, threshold).first() else { return failing };
    let window = RESET_WINDOW * setting.period();
    let openings = falls(time, gain_reset, threshold);
    let mut worst: Option<f64> = None;
    for crossing in falling_zeros(time, drv, vcm).into_iter().filter(|&crossing| crossing > released) {
        let Some(opening) = openings.iter().copied().filter(|&opening| (opening - crossing).abs() <= window).last() else { return failing };
        let delay = opening - crossing;
        worst = Some(worst.map_or(delay, |worst: f64| worst.max(delay)));
    }
    worst.map_or(failing, |worst| worst * 1e9)
}

/// |drv - vcm| at each edge of gain_reset through vdd/2, the greatest, in mV: on a slow
/// triangle about vcm, the comparator's trip point in both directions. A file without an edge
/// fails.
pub fn trip_error_mv(time: &[f64], drv: &[f64], vcm: &[f64], gain_reset: &[f64], setting: &Setting) -> f64 {
    let found = edges(time, gain_reset, setting.threshold());
    if found.is_empty() {
        return Figure::TripErrorMv.failing();
    }
    found.iter().map(|&edge| (value_at(time, drv, edge) - value_at(time, vcm, edge)).abs()).fold(0.0, f64::max) * 1e3
}

/// The edges of gain_reset through vdd/2 for each crossing of drv through vcm, the count farthest
/// from 1, the greater of two counts as far. Each crossing owns the time from halfway after the
/// crossing before it to halfway before the crossing after it, and the first and last reach the
/// ends of the file. A file without a crossing fails with 0.
pub fn chatter_edges(time: &[f64], drv: &[f64], vcm: &[f64], gain_reset: &[f64], setting: &Setting) -> f64 {
    let crossings = zeros(time, drv, vcm);
    if crossings.is_empty() {
        return Figure::ChatterEdges.failing();
    }
    let found = edges(time, gain_reset, setting.threshold());
    let (first, last) = (time[0], time[time.len() - 1]);
    let mut worst: Option<usize> = None;
    for (k, &crossing) in crossings.iter().enumerate() {
        let start = if k == 0 { first } else { (crossings[k - 1] + crossing) / 2.0 };
        let end = crossings.get(k + 1).map_or(last, |&next| (crossing + next) / 2.0);
        let count = found.iter().filter(|&&edge| edge >= start && edge < end).count();
        let distance = |count: usize| (count as f64 - 1.0).abs();
        if worst.map_or(true, |worst| distance(count) > distance(worst) || (distance(count) == distance(worst) && count > worst)) {
            worst = Some(count);
        }
    }
    worst.map_or(Figure::ChatterEdges.failing(), |worst| worst as f64)
}

/// The mean current into the cell over the whole carrier periods from rst_n's rise to the end of
/// the file, in uA. A file without a rise of rst_n, or with less than one whole period after it,
/// fails.
pub fn period_supply_ua(time: &[f64], idd: &[f64], rst_n: &[f64], setting: &Setting) -> f64 {
    let failing = Figure::PeriodSupplyUa.failing();
    let Some(&released) = rises(time, rst_n, setting.threshold()).first() else { return failing };
    let period = setting.period();
    let periods = ((time[time.len() - 1] - released) / period + SLACK).floor();
    if periods < 1.0 {
        return failing;
    }
    mean(time, idd, released, released + periods * period) * 1e6
}

#[cfg(test)]
mod tests {
    use super::*;

    fn setting() -> Setting {
        Setting { carrier_hz: 10e3, dcs_min: 10.0, dcs_max: 130.0, full_scale_gain: 8e-3, vdd: 3.3, ripple_hz: 1e3, vcm: 1.65 }
    }

    fn error(text: &str) -> String {
        format!("{:#}", Waveform::parse(text, "wave.txt").unwrap_err())
    }

    #[test]
    fn parse_reads_columns() {
        let waveform = Waveform::parse(" time  pout  dcs \n 0.0 1.5 10\n\n 1e-6 1.25e0 10.0\n", "wave.txt").unwrap();
        assert_eq!(waveform.time(), &[0.0, 1e-6]);
        assert_eq!(waveform.column("pout").unwrap(), &[1.5, 1.25]);
        assert!(format!("{:#}", waveform.column("amp").unwrap_err()).contains("no column \"amp\""));
    }

    #[test]
    fn parse_refuses_bad_files() {
        assert!(error("").contains("no header"));
        assert!(error("0 1\n1 2\n").contains("no header"));
        assert!(error("v(pout) time\n0 1\n1 2\n").contains("not time"));
        assert!(error("time pout pout\n0 1 1\n1 2 2\n").contains("twice"));
        assert!(error("time pout\n0 1\n1\n").contains("line 3 has 1 fields"));
        assert!(error("time pout\n0 1\n1 2 3\n").contains("line 3 has 3 fields"));
        assert!(error("time pout\n0 1\n1 volts\n").contains("line 3, column pout: \"volts\" is not a number"));
        assert!(error("time pout\n0 1\n1 nan\n").contains("not a finite number"));
        assert!(error("time pout\n0 1\n").contains("1 rows"));
        assert!(error("time pout\n0 1\n1 2\n1 3\n").contains("line 4: time"));
    }

    #[test]
    fn interpolation_and_trapezoid() {
        let time = [0.0, 1.0, 3.0];
        let x = [0.0, 2.0, 0.0];
        assert_eq!(value_at(&time, &x, 2.0), 1.0);
        assert_eq!(value_at(&time, &x, -1.0), 0.0);
        assert_eq!(value_at(&time, &x, 5.0), 0.0);
        // 0.5 to 2: 0.75 on the rise and 1.5 on the fall
        assert!((integral(&time, &x, 0.5, 2.0) - 2.25).abs() < 1e-12);
        assert!((mean(&time, &x, 0.5, 2.0) - 1.5).abs() < 1e-12);
        assert_eq!(mean(&time, &x, 2.0, 2.0), 1.0);
    }

    #[test]
    fn angles_wrap() {
        assert_eq!(wrap_degrees(180.0), 180.0);
        assert_eq!(wrap_degrees(-180.0), 180.0);
        assert_eq!(wrap_degrees(190.0), -170.0);
        assert_eq!(wrap_degrees(-350.0), 10.0);
        assert_eq!(wrap_degrees(540.0), 180.0);
    }

    #[test]
    fn levels_drop_ramps() {
        let period = setting().period();
        // two levels with a ramp of one row between them, then a run too short to keep
        let time = [0.0, 50e-6, 100e-6, 100.0005e-6, 100.001e-6, 200e-6, 200.001e-6, 220e-6];
        let dcs = [10.0, 10.005, 10.0, 20.0, 30.0, 30.0, 50.0, 50.0];
        let found = levels(&time, &dcs, period);
        assert_eq!(found, vec![Level { value: 10.0, start: 0.0, end: 100.001e-6 }, Level { value: 30.0, start: 100.001e-6, end: 220e-6 }]);
    }

    #[test]
    fn hold_between_pulses() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0];
        let p1 = [0.0, 3.3, 0.0, 0.0, 0.0, 0.0, 0.0];
        let p2 = [0.0, 0.0, 0.0, 0.0, 3.3, 0.0, 0.0];
        assert_eq!(hold_intervals(&time, &p1, &p2, 1.65), vec![(1.5, 3.5)]);
    }

    #[test]
    fn printed_values_are_plain() {
        assert_eq!(format_value(-0.0), "0");
        assert_eq!(format_value(1e6), "1000000");
        assert_eq!(format_value(0.99), "0.99");
        assert_eq!(format_value(-2.5e-7), "-2.5e-7");
    }
}
