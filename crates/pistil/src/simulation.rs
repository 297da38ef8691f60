use crate::{bail, Error, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Deserialize)]
struct CornerEntry {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
}

#[derive(Deserialize)]
struct LimitsCorners {
    #[serde(default)]
    corner: Vec<CornerEntry>,
}

// The [[corner]] entries of a signoff limits file. Other tables are left to
// signoff.
pub fn corners(limits: &Path) -> Result<Vec<Corner>> {
    let text =
        std::fs::read_to_string(limits).map_err(|e| Error::new(format!("cannot read {} ({e})", limits.display())))?;
    let parsed: LimitsCorners = toml::from_str(&text).map_err(|e| {
        let first = e.to_string().lines().next().unwrap_or("").to_string();
        Error::new(format!("{} does not parse: {first}", limits.display()))
    })?;
    if parsed.corner.is_empty() {
        bail!("{} has no [[corner]]", limits.display());
    }
    Ok(parsed
        .corner
        .into_iter()
        .map(|entry| Corner {
            name: entry.name,
            process: entry.process,
            vdd: entry.vdd,
            temp: entry.temp,
        })
        .collect())
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ModelsEntry {
    library: String,
    section: String,
    mismatch_section: String,
    #[serde(default)]
    osdi: Vec<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SimulationFile {
    models: ModelsEntry,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Simulation {
    pub library: PathBuf,
    pub section: String,
    pub mismatch_section: String,
    pub osdi: Vec<PathBuf>,
}

impl Simulation {
    pub fn load(kits_root: &Path, kit: &str) -> Result<Simulation> {
        let path = kits_root.join(kit).join("simulation.toml");
        let origin = path.display().to_string();
        let text =
            std::fs::read_to_string(&path).map_err(|e| Error::new(format!("kit {kit}: cannot read {origin} ({e})")))?;
        let file: SimulationFile = toml::from_str(&text).map_err(|e| {
            let first = e.to_string().lines().next().unwrap_or("").to_string();
            Error::new(format!("kit {kit}: {origin} does not parse: {first}"))
        })?;
        let library = PathBuf::from(expand(&file.models.library, &origin)?);
        if !library.is_file() {
            bail!(
                "kit {kit}: model library {} from {origin} is missing",
                library.display()
            );
        }
        let mut osdi = Vec::new();
        for text in &file.models.osdi {
            let path = PathBuf::from(expand(text, &origin)?);
            if !path.is_file() {
                bail!("kit {kit}: osdi file {} from {origin} is missing", path.display());
            }
            osdi.push(path);
        }
        Ok(Simulation {
            library,
            section: file.models.section,
            mismatch_section: file.models.mismatch_section,
            osdi,
        })
    }

    pub fn section(&self, process: &str) -> String {
        self.section.replace("{process}", process)
    }

    pub fn mismatch_section(&self, process: &str) -> String {
        self.mismatch_section.replace("{process}", process)
    }

    pub fn spiceinit(&self) -> String {
        let mut text = String::from("set num_threads=1\n");
        for path in &self.osdi {
            text.push_str(&format!("osdi {}\n", path.display()));
        }
        text
    }
}

// $NAME and ${NAME} from the environment; an unset variable is refused.
pub fn expand(text: &str, origin: &str) -> Result<String> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        out.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let (name, tail) = if let Some(braced) = after.strip_prefix('{') {
            let end = braced
                .find('}')
                .ok_or_else(|| Error::new(format!("{origin}: unclosed ${{ in {text}")))?;
            (&braced[..end], &braced[end + 1..])
        } else {
            let end = after
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
                .unwrap_or(after.len());
            (&after[..end], &after[end..])
        };
        if name.is_empty() {
            bail!("{origin}: a lone $ in {text}");
        }
        let value =
            std::env::var(name).map_err(|_| Error::new(format!("{origin} names {text}, and ${name} is not set")))?;
        out.push_str(&value);
        rest = tail;
    }
    out.push_str(rest);
    Ok(out)
}

// RUNS

// Runs `ngspice -b DECK` in its own folder with one thread. A non-zero exit,
// an error line in the log or a missing raw file fails the run.
pub fn run_ngspice(simulation: &Simulation, folder: &Path, deck: &str, raw_name: &str) -> Result<Raw> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).map_err(|e| Error::new(format!("cannot clear {} ({e})", folder.display())))?;
    }
    std::fs::create_dir_all(folder).map_err(|e| Error::new(format!("cannot make {} ({e})", folder.display())))?;
    let write = |name: &str, text: &str| {
        std::fs::write(folder.join(name), text)
            .map_err(|e| Error::new(format!("cannot write {} ({e})", folder.join(name).display())))
    };
    write(".spiceinit", &simulation.spiceinit())?;
    write("deck.spice", deck)?;
    let log = std::fs::File::create(folder.join("ngspice.log"))
        .map_err(|e| Error::new(format!("cannot write {} ({e})", folder.join("ngspice.log").display())))?;
    let log_err = log
        .try_clone()
        .map_err(|e| Error::new(format!("cannot share the ngspice log ({e})")))?;
    let status = Command::new("ngspice")
        .arg("-b")
        .arg("deck.spice")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(log_err)
        .status()
        .map_err(|e| Error::new(format!("cannot start ngspice ({e})")))?;
    let log_path = folder.join("ngspice.log");
    let log_text = std::fs::read_to_string(&log_path).unwrap_or_default();
    if !status.success() {
        bail!(
            "ngspice failed ({status}) in {}; see {}",
            folder.display(),
            log_path.display()
        );
    }
    if let Some(line) = log_text
        .lines()
        .find(|line| line.to_ascii_lowercase().contains("error"))
    {
        bail!("ngspice in {} reported: {}", folder.display(), line.trim());
    }
    let raw_path = folder.join(raw_name);
    let text = std::fs::read_to_string(&raw_path)
        .map_err(|e| Error::new(format!("ngspice left no {} ({e})", raw_path.display())))?;
    Raw::parse(&text, &raw_path.display().to_string())
}

// An ASCII raw file of one plot, as `write` leaves it with filetype=ascii.
// A complex plot, such as an AC analysis, keeps its imaginary parts apart.
#[derive(Clone, Debug, PartialEq)]
pub struct Raw {
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
    pub imaginary: Option<Vec<Vec<f64>>>,
}

impl Raw {
    pub fn parse(text: &str, origin: &str) -> Result<Raw> {
        let mut lines = text.lines().enumerate();
        let mut variables = None;
        let mut points = None;
        let mut complex = false;
        for (index, line) in lines.by_ref() {
            if line.trim() == "Variables:" {
                break;
            }
            let Some((key, value)) = line.split_once(':') else {
                bail!("{origin} line {}: not a header line: {line}", index + 1);
            };
            let count = || {
                value
                    .trim()
                    .parse::<usize>()
                    .map_err(|_| Error::new(format!("{origin} line {}: bad count {line}", index + 1)))
            };
            match key.trim() {
                "No. Variables" => variables = Some(count()?),
                "No. Points" => points = Some(count()?),
                "Flags" => match value.trim() {
                    "real" => complex = false,
                    "complex" => complex = true,
                    other => bail!(
                        "{origin} line {}: flags {other} are neither real nor complex",
                        index + 1
                    ),
                },
                _ => {}
            }
        }
        let (Some(variables), Some(points)) = (variables, points) else {
            bail!("{origin} has no variable or point count");
        };
        let mut names = Vec::with_capacity(variables);
        for expected in 0..variables {
            let Some((index, line)) = lines.next() else {
                bail!("{origin} ends inside its variable list");
            };
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != 3 || words[0] != expected.to_string() {
                bail!("{origin} line {}: not variable {expected}: {line}", index + 1);
            }
            names.push(words[1].to_ascii_lowercase());
        }
        match lines.next() {
            Some((_, line)) if line.trim() == "Values:" => {}
            Some((index, line)) => bail!("{origin} line {}: expected Values:, found {line}", index + 1),
            None => bail!("{origin} has no values"),
        }
        let mut columns = vec![Vec::with_capacity(points); variables];
        let mut imaginary = vec![Vec::with_capacity(points); if complex { variables } else { 0 }];
        let mut point = 0;
        let mut column = 0;
        for (index, line) in lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.is_empty() {
                continue;
            }
            let value_word = match (column, words.len()) {
                (0, 2) if words[0] == point.to_string() => words[1],
                (c, 1) if c > 0 => words[0],
                _ => bail!("{origin} line {}: unexpected {line}", index + 1),
            };
            let number = |word: &str| -> Result<f64> {
                let value: f64 = word
                    .parse()
                    .map_err(|_| Error::new(format!("{origin} line {}: not a number: {line}", index + 1)))?;
                if !value.is_finite() {
                    bail!("{origin} line {}: not a finite number: {line}", index + 1);
                }
                Ok(value)
            };
            let (real, imag) = match (complex, value_word.split_once(',')) {
                (false, None) => (number(value_word)?, None),
                (true, Some((real, imag))) => (number(real)?, Some(number(imag)?)),
                (false, Some(_)) => bail!("{origin} line {}: a complex value in a real plot: {line}", index + 1),
                (true, None) => bail!("{origin} line {}: a real value in a complex plot: {line}", index + 1),
            };
            if point >= points {
                bail!("{origin} line {}: more than {points} points", index + 1);
            }
            columns[column].push(real);
            if let Some(imag) = imag {
                imaginary[column].push(imag);
            }
            column += 1;
            if column == variables {
                column = 0;
                point += 1;
            }
        }
        if point != points || column != 0 {
            bail!("{origin} holds {point} of {points} points");
        }
        Ok(Raw {
            names,
            columns,
            imaginary: complex.then_some(imaginary),
        })
    }

    fn position(&self, name: &str) -> Result<usize> {
        let key = name.to_ascii_lowercase();
        self.names
            .iter()
            .position(|n| *n == key)
            .ok_or_else(|| Error::new(format!("the raw file has no vector {name}")))
    }

    // The real part, in a complex plot.
    pub fn vector(&self, name: &str) -> Result<&[f64]> {
        Ok(self.columns[self.position(name)?].as_slice())
    }

    pub fn imaginary(&self, name: &str) -> Result<&[f64]> {
        let Some(imaginary) = &self.imaginary else {
            bail!("the raw file is real and has no imaginary part of {name}");
        };
        Ok(imaginary[self.position(name)?].as_slice())
    }

    pub fn points(&self) -> usize {
        self.columns.first().map_or(0, Vec::len)
    }
}
