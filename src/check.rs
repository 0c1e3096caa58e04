//! waspik check: signoff's verdict and the specification rows of its report.

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

/// One [[spec]] of a block's configuration and the files that it includes.
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct SpecRow {
    pub name: String,
    pub figure: String,
    #[serde(default)]
    pub unit: String,
    #[serde(default)]
    pub stretch: bool,
    #[serde(default)]
    pub min: Option<f64>,
    #[serde(default)]
    pub max: Option<f64>,
}

impl SpecRow {
    /// The unit without its gloss: "1 = the states A to D in order" shows as "1".
    fn short_unit(&self) -> String {
        self.unit.split(" = ").next().unwrap_or_default().to_string()
    }
}

/// The rows of signoff/NAME.toml with those of every file it includes, in order.
pub fn spec_rows(config: &Path) -> Result<Vec<SpecRow>> {
    let root = config.parent().and_then(Path::parent).unwrap_or(Path::new("."));
    let mut rows = Vec::new();
    let mut seen = Vec::new();
    collect_rows(root, config, &mut rows, &mut seen)?;
    Ok(rows)
}

fn collect_rows(root: &Path, file: &Path, rows: &mut Vec<SpecRow>, seen: &mut Vec<PathBuf>) -> Result<()> {
    if seen.iter().any(|path| path == file) {
        bail!("{} is included twice", file.display());
    }
    seen.push(file.to_path_buf());
    let text = std::fs::read_to_string(file).with_context(|| format!("cannot read the configuration {}", file.display()))?;
    let table: toml::Table = toml::from_str(&text).map_err(|error| anyhow!("{} is not readable TOML: {error}", file.display()))?;
    let includes = match table.get("include") {
        None => Vec::new(),
        Some(toml::Value::String(path)) => vec![path.clone()],
        Some(toml::Value::Array(paths)) => paths
            .iter()
            .map(|path| path.as_str().map(str::to_string).ok_or_else(|| anyhow!("{}: include holds a value that is not a path", file.display())))
            .collect::<Result<_>>()?,
        Some(other) => bail!("{}: include = {other} is neither a path nor a list of paths", file.display()),
    };
    // the included files' rows come first, as signoff reads them
    for include in includes {
        collect_rows(root, &root.join(include), rows, seen)?;
    }
    if let Some(specs) = table.get("spec") {
        let specs: Vec<SpecRow> = specs.clone().try_into().map_err(|error| anyhow!("{}: [[spec]]: {error}", file.display()))?;
        rows.extend(specs);
    }
    Ok(())
}

#[derive(Debug, Deserialize)]
struct Report {
    verdict: String,
    #[serde(default)]
    not_run: Vec<String>,
    checks: std::collections::BTreeMap<String, CheckSection>,
}

#[derive(Debug, Deserialize)]
pub struct CheckSection {
    pub status: String,
    pub items: Vec<Item>,
    #[serde(default)]
    pub notes: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Item {
    pub name: String,
    pub status: String,
    pub text: String,
    #[serde(default)]
    pub pending: Option<String>,
}

/// A measured figure as signoff states it: "19.8491 uV rms (at most 300) at ff temp=85; ...".
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub value: f64,
    pub unit: String,
    pub least: Option<f64>,
    pub greatest: Option<f64>,
    pub corner: String,
}

impl Measured {
    /// Reads signoff's statement of a row's worst value, or None for another text.
    pub fn parse(text: &str) -> Option<Measured> {
        let (head, rest) = text.split_once(" (")?;
        let (limits, rest) = rest.split_once(')')?;
        let (value, unit) = head.split_once(' ').map_or((head, ""), |(value, unit)| (value, unit));
        let value: f64 = value.parse().ok().filter(|value: &f64| value.is_finite())?;
        let mut least = None;
        let mut greatest = None;
        for bound in limits.split(", ") {
            if let Some(number) = bound.strip_prefix("at least ") {
                least = Some(number.parse().ok()?);
            } else if let Some(number) = bound.strip_prefix("at most ") {
                greatest = Some(number.parse().ok()?);
            } else {
                return None;
            }
        }
        if least.is_none() && greatest.is_none() {
            return None;
        }
        let corner = rest.strip_prefix(" at ").map(|rest| rest.split(';').next().unwrap_or_default().trim().to_string()).unwrap_or_default();
        Some(Measured { value, unit: unit.to_string(), least, greatest, corner })
    }

    /// The distance to the nearer limit in the row's unit, negative outside.
    pub fn margin(&self) -> f64 {
        let below = self.greatest.map(|greatest| greatest - self.value);
        let above = self.least.map(|least| self.value - least);
        match (above, below) {
            (Some(above), Some(below)) => above.min(below),
            (Some(margin), None) | (None, Some(margin)) => margin,
            (None, None) => f64::NAN,
        }
    }

    pub fn limit(&self) -> String {
        limit(self.least, self.greatest)
    }

    /// "ff temp=85" as "ff, 85 C", with any other parameter after it.
    pub fn place(&self) -> String {
        let mut parts = Vec::new();
        for field in self.corner.split_whitespace() {
            match field.strip_prefix("temp=") {
                Some(temp) => parts.push(format!("{temp} C")),
                None => parts.push(field.to_string()),
            }
        }
        parts.join(", ")
    }
}

/// "0.95 to 1.05", ">= 100" or "<= 300".
pub fn limit(least: Option<f64>, greatest: Option<f64>) -> String {
    match (least, greatest) {
        (Some(least), Some(greatest)) => format!("{least} to {greatest}"),
        (Some(least), None) => format!(">= {least}"),
        (None, Some(greatest)) => format!("<= {greatest}"),
        (None, None) => String::new(),
    }
}

/// Where a row stands.
#[derive(Debug, Clone, PartialEq)]
pub enum Standing {
    Met,
    Failed,
    /// failed and on signoff/pending, with the reason there
    Open(String),
    /// a stretch row with signoff's word for it (met, not met, not measured)
    Stretch(String),
    /// left out of a partial run
    NotRun,
    /// signoff could not judge the row, with its words
    Error(String),
}

impl Standing {
    pub fn word(&self) -> String {
        match self {
            Standing::Met => "met".to_string(),
            Standing::Failed => "FAILED".to_string(),
            Standing::Open(reason) => format!("open: {reason}"),
            Standing::Stretch(word) => format!("stretch, {word}"),
            Standing::NotRun => "not run".to_string(),
            Standing::Error(text) => format!("ERROR: {text}"),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub unit: String,
    /// the bounds of the configuration, which the report's own may tighten
    pub least: Option<f64>,
    pub greatest: Option<f64>,
    pub measured: Option<Measured>,
    pub standing: Standing,
    /// signoff's words where no figure was measured
    pub text: String,
}

/// A block's report read against its configuration.
#[derive(Debug)]
pub struct BlockReport {
    pub block: String,
    pub verdict: String,
    pub not_run: Vec<String>,
    pub rows: Vec<Row>,
    pub passed: usize,
    pub failed: usize,
    pub open: usize,
}

/// Reads report.json of one block. A missing file, section, row or field, or a statement of a
/// figure that cannot be read, is an error.
pub fn read_report(block: &str, rows: &[SpecRow], path: &Path) -> Result<BlockReport> {
    let text = std::fs::read_to_string(path).with_context(|| format!("no report {}; signoff wrote none", path.display()))?;
    let report: Report = serde_json::from_str(&text).with_context(|| format!("{} is not a report of signoff", path.display()))?;
    // a partial run, or a run of some rows alone (a fault's), leaves the other rows out
    let partial = report.verdict == "PARTIAL"
        || report.checks.get("spec").is_some_and(|spec| spec.notes.iter().any(|note| note.starts_with("only the rows ")));
    let spec = match report.checks.get("spec") {
        Some(spec) => Some(spec),
        None if partial && report.not_run.iter().any(|check| check == "spec") => None,
        None => bail!("{}: no spec section, so no row to show", path.display()),
    };
    let mut table = Vec::new();
    for row in rows {
        let base = Row {
            name: row.name.clone(),
            figure: row.figure.clone(),
            unit: row.short_unit(),
            least: row.min,
            greatest: row.max,
            measured: None,
            standing: Standing::NotRun,
            text: String::new(),
        };
        let Some(spec) = spec else {
            table.push(base);
            continue;
        };
        if row.stretch {
            // signoff reports a stretch row as a note, "stretch row NAME, WORD: TEXT"
            let prefix = format!("stretch row {}, ", row.name);
            let Some(note) = spec.notes.iter().find_map(|note| note.strip_prefix(&prefix)) else {
                if partial {
                    table.push(base);
                    continue;
                }
                bail!("{}: no note on the stretch row {}", path.display(), row.name);
            };
            let (word, rest) = note.split_once(": ").ok_or_else(|| anyhow!("{}: the note on {} cannot be read: {note:?}", path.display(), row.name))?;
            let measured = Measured::parse(rest);
            if measured.is_none() && word != "not measured" {
                bail!("{}: the note on {} states no readable figure: {rest:?}", path.display(), row.name);
            }
            table.push(Row { measured, standing: Standing::Stretch(word.to_string()), text: rest.to_string(), ..base });
            continue;
        }
        let Some(item) = spec.items.iter().find(|item| item.name == row.name) else {
            if partial {
                table.push(base);
                continue;
            }
            bail!("{}: the spec section has no item for the row {}", path.display(), row.name);
        };
        let measured = Measured::parse(&item.text);
        let standing = match (item.status.as_str(), &item.pending) {
            ("pass", _) => Standing::Met,
            ("fail", Some(reason)) => Standing::Open(reason.clone()),
            ("fail", None) => Standing::Failed,
            ("error", _) => Standing::Error(item.text.clone()),
            (status, _) => bail!("{}: row {} has the status {status:?}", path.display(), row.name),
        };
        // a met row always states its worst value; anything else is a report this cannot read
        if standing == Standing::Met && measured.is_none() {
            bail!("{}: row {} is met but its figure cannot be read: {:?}", path.display(), row.name, item.text);
        }
        table.push(Row { measured, standing, text: item.text.clone(), ..base });
    }
    let items: Vec<&Item> = report.checks.values().flat_map(|check| check.items.iter()).collect();
    for item in &items {
        if !matches!(item.status.as_str(), "pass" | "fail" | "na" | "error") {
            bail!("{}: item {} has the status {:?}", path.display(), item.name, item.status);
        }
    }
    Ok(BlockReport {
        block: block.to_string(),
        verdict: report.verdict.clone(),
        not_run: report.not_run.clone(),
        rows: table,
        passed: items.iter().filter(|item| item.status == "pass").count(),
        failed: items.iter().filter(|item| (item.status == "fail" && item.pending.is_none()) || item.status == "error").count(),
        open: items.iter().filter(|item| item.status == "fail" && item.pending.is_some()).count(),
    })
}

/// A significant figure count that keeps the table narrow.
fn short(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let digits = (5 - value.abs().log10().floor() as i32 - 1).clamp(0, 6) as usize;
    let text = format!("{value:.digits$}");
    match text.contains('.') {
        true => text.trim_end_matches('0').trim_end_matches('.').to_string(),
        false => text,
    }
}

/// The table of one block and its counts.
pub fn table(report: &BlockReport) -> String {
    let header = ["row", "figure", "limit", "worst", "unit", "where", "margin", "standing"];
    let mut lines: Vec<[String; 8]> = vec![header.map(str::to_string)];
    for row in &report.rows {
        let (limit, worst, place, margin) = match &row.measured {
            Some(measured) => (measured.limit(), short(measured.value), measured.place(), short(measured.margin())),
            None => (limit(row.least, row.greatest), "-".to_string(), String::new(), String::new()),
        };
        lines.push([row.name.clone(), row.figure.clone(), limit, worst, row.unit.clone(), place, margin, row.standing.word()]);
    }
    let widths: Vec<usize> = (0..7).map(|column| lines.iter().map(|line| line[column].chars().count()).max().unwrap_or(0)).collect();
    let mut text = String::new();
    let _ = writeln!(text, "{}: verdict {}", report.block, report.verdict);
    for line in &lines {
        let mut out = String::new();
        for (column, width) in widths.iter().enumerate() {
            let _ = write!(out, "{:<width$}  ", line[column], width = width);
        }
        let _ = writeln!(text, "{}{}", out, line[7]);
    }
    if !report.not_run.is_empty() {
        let _ = writeln!(text, "{}: not run: {}", report.block, report.not_run.join(", "));
    }
    let _ = writeln!(text, "{}: {} items open on signoff/pending, verdict {}", report.block, report.open, report.verdict);
    let _ = writeln!(text, "{}: {} passed, {} failed", report.block, report.passed, report.failed);
    text
}

/// Every block of signoff/, a configuration each beside its locked limits.
pub fn blocks(root: &Path) -> Result<Vec<String>> {
    let folder = root.join("signoff");
    let mut blocks = Vec::new();
    for entry in std::fs::read_dir(&folder).with_context(|| format!("no folder {}", folder.display()))? {
        let name = entry?.file_name().to_string_lossy().to_string();
        if let Some(block) = name.strip_suffix(".toml") {
            if !block.ends_with(".limits") {
                blocks.push(block.to_string());
            }
        }
    }
    blocks.sort();
    if blocks.is_empty() {
        bail!("{} holds no configuration", folder.display());
    }
    Ok(blocks)
}

/// The report's name: the configuration's name = "..." where it has one, else the file's.
fn report_name(config: &Path, block: &str) -> Result<String> {
    let text = std::fs::read_to_string(config).with_context(|| format!("cannot read the configuration {}", config.display()))?;
    let table: toml::Table = toml::from_str(&text).map_err(|error| anyhow!("{} is not readable TOML: {error}", config.display()))?;
    match table.get("name").map(|name| name.as_str()) {
        None => Ok(block.to_string()),
        Some(Some(name)) if !name.contains('$') => Ok(name.to_string()),
        Some(_) => bail!("{}: a name with variables is not read by waspik check", config.display()),
    }
}

/// The files under build/ that a block's sign-off reads: each cell's layout, and the built
/// counterpart of every committed view that a [[rebuilt]] entry names.
pub fn built_inputs(root: &Path, config: &Path) -> Result<Vec<PathBuf>> {
    let text = std::fs::read_to_string(root.join(config)).with_context(|| format!("cannot read the configuration {}", config.display()))?;
    let table: toml::Table = toml::from_str(&text).map_err(|error| anyhow!("{} is not readable TOML: {error}", config.display()))?;
    let text_at = |value: Option<&toml::Value>, key: &str| -> Result<Option<String>> {
        match value {
            None => Ok(None),
            Some(toml::Value::String(text)) => Ok(Some(text.clone())),
            Some(other) => bail!("{}: {key} = {other} is not a path", config.display()),
        }
    };
    let library = table.get("library").and_then(toml::Value::as_table);
    let layout = text_at(library.and_then(|library| library.get("layout")), "library.layout")?;
    let mut inputs = Vec::new();
    for cell in table.get("cell").and_then(toml::Value::as_array).map(Vec::as_slice).unwrap_or_default() {
        let name = text_at(cell.get("name"), "cell.name")?.ok_or_else(|| anyhow!("{}: a [[cell]] has no name", config.display()))?;
        let pattern = text_at(cell.get("layout"), "cell.layout")?.or_else(|| layout.clone());
        // an analog cell with no layout yet is only noted by signoff
        if let Some(pattern) = pattern.filter(|pattern| !pattern.is_empty()) {
            inputs.push(PathBuf::from(pattern.replace("{cell}", &name)));
        }
    }
    for rebuilt in table.get("rebuilt").and_then(toml::Value::as_array).map(Vec::as_slice).unwrap_or_default() {
        let committed = text_at(rebuilt.get("committed"), "rebuilt.committed")?.ok_or_else(|| anyhow!("{}: a [[rebuilt]] has no committed", config.display()))?;
        let built = text_at(rebuilt.get("built"), "rebuilt.built")?.ok_or_else(|| anyhow!("{}: a [[rebuilt]] has no built", config.display()))?;
        for stem in glob_stems(root, &committed).with_context(|| format!("{}: rebuilt.committed", config.display()))? {
            inputs.push(PathBuf::from(built.replacen('*', &stem, 1)));
        }
    }
    Ok(inputs)
}

/// The parts that the one `*` of `pattern` stands for in the names of the files that match it.
fn glob_stems(root: &Path, pattern: &str) -> Result<Vec<String>> {
    let (folder, name) = pattern.rsplit_once('/').unwrap_or(("", pattern));
    let Some((prefix, suffix)) = name.split_once('*') else {
        return Ok(match root.join(pattern).is_file() {
            true => vec![String::new()],
            false => Vec::new(),
        });
    };
    if folder.contains('*') || suffix.contains('*') {
        bail!("{pattern}: only one * in the file's name is read");
    }
    let mut stems = Vec::new();
    if let Ok(entries) = std::fs::read_dir(root.join(folder)) {
        for entry in entries {
            let file_name = entry?.file_name().to_string_lossy().to_string();
            if let Some(stem) = file_name.strip_prefix(prefix).and_then(|rest| rest.strip_suffix(suffix)) {
                stems.push(stem.to_string());
            }
        }
    }
    stems.sort();
    Ok(stems)
}

/// Stops before signoff runs when a file that its sign-off reads is not built, naming each one
/// and the command that makes it.
pub fn require_built(root: &Path, config: &Path) -> Result<()> {
    let missing: Vec<String> = built_inputs(root, config)?.into_iter().filter(|path| !root.join(path).is_file()).map(|path| path.display().to_string()).collect();
    if !missing.is_empty() {
        bail!(
            "the sign-off of {} reads files that are not built: {}. `make` builds them and then runs waspik check; `make lut size net layout` builds them alone",
            config.display(),
            missing.join(", ")
        );
    }
    Ok(())
}

/// `waspik check [BLOCK]`: signoff run on each block with its own output as the progress, then
/// the table of each. The exit code is signoff's greatest, and 1 where a report cannot be read.
pub fn run(block: Option<&str>) -> Result<u8> {
    let signoff = crate::on_path("signoff")?;
    let blocks = match block {
        Some(block) => vec![block.to_string()],
        None => blocks(Path::new("."))?,
    };
    // every block's inputs before the first run, which takes minutes
    for block in &blocks {
        let config = PathBuf::from(format!("signoff/{block}.toml"));
        if !config.is_file() {
            bail!("no configuration {}", config.display());
        }
        require_built(Path::new("."), &config)?;
    }
    let mut code = 0u8;
    let mut tables = Vec::new();
    for block in &blocks {
        let config = PathBuf::from(format!("signoff/{block}.toml"));
        println!("== signoff run {}", config.display());
        let status = Command::new(&signoff).arg("run").arg(&config).status().with_context(|| format!("cannot start {}", signoff.display()))?;
        let exit = status.code().map(|code| code.clamp(0, 255) as u8).unwrap_or(1);
        code = code.max(exit);
        let result = spec_rows(&config).and_then(|rows| {
            let name = report_name(&config, block)?;
            read_report(block, &rows, &Path::new("build/signoff").join(name).join("report.json"))
        });
        match result {
            Ok(report) => {
                // signoff's exit code and its report must tell the same
                let failing = matches!(report.verdict.as_str(), "FAIL" | "ERROR");
                if failing != (exit != 0) {
                    eprintln!("waspik: {block}: signoff exited with {exit} but its report says {}", report.verdict);
                    code = code.max(1);
                }
                tables.push(table(&report));
            }
            Err(error) => {
                eprintln!("waspik: {block}: {error:#}");
                code = code.max(1);
            }
        }
    }
    for text in tables {
        print!("\n{text}");
    }
    Ok(code)
}

/// `waspik check --schematic BLOCK BENCH`: one testbench on the schematic through signoff sim,
/// which prints what the bench prints.
pub fn schematic(block: &str, bench: &str, corner: Option<&str>) -> Result<u8> {
    let signoff = crate::on_path("signoff")?;
    let config = PathBuf::from(format!("signoff/{block}.toml"));
    if !config.is_file() {
        bail!("no configuration {}", config.display());
    }
    let mut command = Command::new(&signoff);
    command.arg("sim").arg(&config).arg(bench).arg("--schematic");
    if let Some(corner) = corner {
        command.arg("--corner").arg(corner);
    }
    let status = command.status().with_context(|| format!("cannot start {}", signoff.display()))?;
    Ok(status.code().map(|code| code.clamp(0, 255) as u8).unwrap_or(1))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn measured_statements() {
        let measured = Measured::parse("19.8491 uV rms (at most 300) at ff temp=85; 9 values from 17.476 to 19.849").unwrap();
        assert_eq!(measured.value, 19.8491);
        assert_eq!(measured.unit, "uV rms");
        assert_eq!((measured.least, measured.greatest), (None, Some(300.0)));
        assert_eq!(measured.place(), "ff, 85 C");
        assert!((measured.margin() - 280.1509).abs() < 1e-9);
        let measured = Measured::parse("-0.22644 degrees (at least -5, at most 5) at ff temp=85; 9 values from -0.22644 to -0.20124").unwrap();
        assert!((measured.margin() - 4.77356).abs() < 1e-9);
        assert_eq!(measured.limit(), "-5 to 5");
        assert!(Measured::parse("there is no [[bench]] named fe_levels yet").is_none());
        assert!(Measured::parse("tt, ss, ff").is_none());
        assert!(Measured::parse("one uV (at most 3) at tt temp=27").is_none());
        assert!(Measured::parse("1 uV (at most three) at tt temp=27").is_none());
        assert!(Measured::parse("1 uV (near 3) at tt temp=27").is_none());
    }

    #[test]
    fn margins_just_past_each_limit() {
        let at = |value: f64, least: Option<f64>, greatest: Option<f64>| Measured { value, unit: String::new(), least, greatest, corner: String::new() }.margin();
        assert!(at(1.01, None, Some(1.0)) < 0.0 && at(0.99, None, Some(1.0)) > 0.0);
        assert!(at(0.99, Some(1.0), None) < 0.0 && at(1.01, Some(1.0), None) > 0.0);
        // the nearer limit, whichever it is
        assert!((at(8.7, Some(7.2), Some(8.8)) - 0.1).abs() < 1e-9);
        assert!((at(7.3, Some(7.2), Some(8.8)) - 0.1).abs() < 1e-9);
        assert!(at(8.81, Some(7.2), Some(8.8)) < 0.0 && at(7.19, Some(7.2), Some(8.8)) < 0.0);
    }

    #[test]
    fn short_numbers() {
        assert_eq!(short(19.8491), "19.849");
        assert_eq!(short(280.1509), "280.15");
        assert_eq!(short(0.052962), "0.052962");
        assert_eq!(short(-0.22644), "-0.22644");
        assert_eq!(short(0.0), "0");
    }
}
