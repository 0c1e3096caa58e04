use anyhow::{bail, Context, Result};
use indicatif::ProgressBar;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// The ngspice on PATH.
pub fn ngspice() -> Result<PathBuf> {
    crate::on_path("ngspice")
}

/// The settings of the sky130A ngspice initialisation file, and one thread, with no progress
/// lines in the log.
const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n";

/// Runs one deck in its own folder with one thread, and fails on a non-zero exit or an error line
/// in the log. The deck and the log stay in the folder.
pub fn run(folder: &Path, deck: &str) -> Result<()> {
    let ngspice = ngspice()?;
    fs::create_dir_all(folder).with_context(|| format!("cannot make the run folder {}", folder.display()))?;
    // the kit's own initialisation, which ngspice reads from the run folder
    fs::write(folder.join(".spiceinit"), SPICEINIT).with_context(|| format!("cannot write the .spiceinit of {}", folder.display()))?;
    let deck_path = folder.join("deck.sp");
    fs::write(&deck_path, deck).with_context(|| format!("cannot write {}", deck_path.display()))?;
    let log_path = folder.join("ngspice.log");
    let log = fs::File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;
    let status = Command::new(&ngspice)
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .with_context(|| format!("cannot start {}", ngspice.display()))?;
    let text = fs::read_to_string(&log_path).unwrap_or_default();
    let error = text.lines().find(|line| {
        let line = line.trim_start().to_ascii_lowercase();
        line.starts_with("error") || line.contains("fatal")
    });
    if !status.success() || error.is_some() {
        let tail: Vec<&str> = text.lines().rev().take(8).collect::<Vec<_>>().into_iter().rev().collect();
        bail!(
            "ngspice failed on {} ({}): {}\n{}",
            deck_path.display(),
            status,
            error.unwrap_or("no error line"),
            tail.join("\n")
        );
    }
    Ok(())
}

/// The figures that a run in `folder` echoed into its log as "name = number". A line whose value
/// is not a number, such as an echo of a vector that a failed measure left empty, gives no figure,
/// so the caller's look-up fails.
pub fn printed(folder: &Path) -> Result<BTreeMap<String, f64>> {
    let path = folder.join("ngspice.log");
    let log = fs::read_to_string(&path).with_context(|| format!("no log {}", path.display()))?;
    let mut values = BTreeMap::new();
    for line in log.lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            if let Ok(value) = value.trim().parse::<f64>() {
                values.insert(name.trim().to_string(), value);
            }
        }
    }
    Ok(values)
}

/// Columns of a file written by wrdata with wr_singlescale and wr_vecnames set: the scale first,
/// then one column per vector, in the order asked for. A missing file, another header, a short or
/// garbled row, or another row count is an error.
pub fn read_wrdata(path: &Path, names: &[String], rows: usize) -> Result<Vec<Vec<f64>>> {
    let text = fs::read_to_string(path).with_context(|| format!("no wrdata file {}", path.display()))?;
    let mut lines = text.lines();
    let header: Vec<&str> = lines
        .next()
        .with_context(|| format!("{}: empty", path.display()))?
        .split_whitespace()
        .collect();
    let found: Vec<&str> = header.iter().skip(1).copied().collect();
    let wanted: Vec<&str> = names.iter().map(String::as_str).collect();
    if found != wanted {
        bail!("{}: the header names {} vectors, not the {} asked for", path.display(), found.len(), wanted.len());
    }
    let mut columns = vec![Vec::with_capacity(rows); names.len() + 1];
    let mut count = 0;
    for (index, line) in lines.enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let mut fields = 0;
        for (column, field) in line.split_whitespace().enumerate() {
            let value: f64 = field
                .parse()
                .with_context(|| format!("{}: line {}: {field:?} is not a number", path.display(), index + 2))?;
            if column > names.len() {
                bail!("{}: line {} has more than {} fields", path.display(), index + 2, names.len() + 1);
            }
            columns[column].push(value);
            fields += 1;
        }
        if fields != names.len() + 1 {
            bail!("{}: line {} has {fields} fields, not {}", path.display(), index + 2, names.len() + 1);
        }
        count += 1;
    }
    if count != rows {
        bail!("{}: {count} rows, not the {rows} of the sweep", path.display());
    }
    Ok(columns)
}

/// Runs `work` on every item with at most `jobs` at a time, ticking `progress` as each ends.
/// Results come back in the order of the items.
pub fn pool<J: Sync, R: Send>(jobs: usize, items: &[J], progress: &ProgressBar, work: impl Fn(&J) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(items.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= items.len() {
                    break;
                }
                let result = work(&items[index]);
                results.lock().unwrap()[index] = Some(result);
                progress.inc(1);
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|result| result.unwrap()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("waspik-spice-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn names() -> Vec<String> {
        vec!["v(d)".to_string(), "@m.x1.m1[gm]".to_string()]
    }

    #[test]
    fn wrdata_reads_columns() {
        let folder = scratch("good");
        let path = folder.join("data.txt");
        fs::write(&path, " v-sweep v(d) @m.x1.m1[gm]\n 0.0 0.05 1e-6\n 0.025 0.05 2e-6\n").unwrap();
        let columns = read_wrdata(&path, &names(), 2).unwrap();
        assert_eq!(columns.len(), 3);
        assert_eq!(columns[0], vec![0.0, 0.025]);
        assert_eq!(columns[2], vec![1e-6, 2e-6]);
    }

    #[test]
    fn wrdata_refuses_bad_files() {
        let folder = scratch("bad");
        let cases = [
            ("short row", " v-sweep v(d) @m.x1.m1[gm]\n 0.0 0.05\n 0.025 0.05 2e-6\n"),
            ("garbled", " v-sweep v(d) @m.x1.m1[gm]\n 0.0 0.05 1e-6\n 0.025 0.05 nope\n"),
            ("truncated", " v-sweep v(d) @m.x1.m1[gm]\n 0.0 0.05 1e-6\n"),
            ("other header", " v-sweep v(g) @m.x1.m1[gm]\n 0.0 0.05 1e-6\n 0.025 0.05 2e-6\n"),
            ("long row", " v-sweep v(d) @m.x1.m1[gm]\n 0.0 0.05 1e-6 4\n 0.025 0.05 2e-6\n"),
            ("empty", ""),
        ];
        for (name, text) in cases {
            let path = folder.join("data.txt");
            fs::write(&path, text).unwrap();
            assert!(read_wrdata(&path, &names(), 2).is_err(), "{name} was read");
        }
        assert!(read_wrdata(&folder.join("missing.txt"), &names(), 2).is_err());
    }

    #[test]
    fn printed_figures() {
        let folder = scratch("printed");
        fs::write(folder.join("ngspice.log"), "Circuit: a = b test\nleak = 4.1E-15\ndensity = \nnoise = nan-ish\n gain = 2\n").unwrap();
        let values = printed(&folder).unwrap();
        assert_eq!(values.len(), 2, "{values:?}");
        assert_eq!(values["leak"], 4.1e-15);
        assert_eq!(values["gain"], 2.0);
        assert!(printed(&folder.join("missing")).is_err());
    }

    #[test]
    fn pool_keeps_order() {
        let items: Vec<usize> = (0..20).collect();
        let results = pool(3, &items, &ProgressBar::hidden(), |item| item * 2);
        assert_eq!(results, (0..20).map(|item| item * 2).collect::<Vec<_>>());
    }
}
