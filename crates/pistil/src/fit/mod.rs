use crate::fitted::Fitted;
use crate::kit::{Kit, MosKind};
use crate::simulation::{corners, run_ngspice, Corner, Simulation};
use crate::{bail, Error, Result};
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

mod acm;
mod cox;
mod csv;
mod deck;
mod difference;
mod mismatch;
mod regression;
mod sweep;

pub use acm::{fit_acm, fit_window, measured_gm_over_id, Acm};
pub use cox::{capacitance, capacitances_from_raw, cox_deck, device_cox, oxide_capacitance, GateCapacitance};
pub use csv::{
    read_capacitances, read_pairs, read_stack_pairs, read_sweeps, write_capacitances, write_pairs, write_stack_pairs,
    write_sweeps,
};
pub use difference::first_difference;
pub use mismatch::{
    biases, mismatch_deck, mismatch_seed, pair_difference, pairs_from_raw, pelgrom, stack_biases, stack_mismatch_deck,
    stack_mismatch_seed, stack_pairs_from_raw, stack_spreads, standard_deviation, through_origin, AreaSpread, Bias,
    PairSample, Pelgrom, StackBias, StackPair, STRONG_HIGH, STRONG_LOW, WEAK_HIGH, WEAK_LOW,
};
pub use regression::{fitted_text, regress, round_significant, rounded};
pub use sweep::{sweep_deck, sweep_from_raw, Sweep};

pub const VDS_V: f64 = 1.65;
pub const SWEEP_WIDTH_UM: f64 = 10.0;
// Unit length and units in series. The stacks of 20 um units stand in for
// devices of 40 to 160 um, which no SKY130 model card holds.
pub const SWEEP_GEOMETRIES: [(f64, usize); 8] = [
    (1.0, 1),
    (2.0, 1),
    (5.0, 1),
    (10.0, 1),
    (20.0, 1),
    (20.0, 2),
    (20.0, 4),
    (20.0, 8),
];
pub const SWEEP_STOP_V: f64 = 2.5;
pub const SWEEP_STEP_V: f64 = 0.025;

pub const MISMATCH_SIDES_UM: [f64; 3] = [2.0, 5.0, 10.0];
pub const MISMATCH_PAIRS: usize = 200;
pub const WEAK_INVERSION: f64 = 0.1;
pub const STRONG_INVERSION: f64 = 30.0;
pub const MISMATCH_STEP_V: f64 = 0.005;
pub const MISMATCH_CORNER: &str = "tt";

// Stacks whose pairs check the Pelgrom constants, at the width of a
// least-area mirror.
pub const STACK_MISMATCH_GEOMETRIES: [(f64, usize); 3] = [(20.0, 2), (20.0, 4), (20.0, 8)];
pub const STACK_MISMATCH_WIDTH_UM: f64 = 1.0;

// Gate capacitance at tt in strong inversion. The difference of two lengths
// leaves the overlap and fringe out.
pub const COX_LENGTHS_UM: [f64; 2] = [10.0, 20.0];
pub const COX_GATE_V: f64 = 2.5;
pub const COX_FREQUENCY_HZ: f64 = 1e3;
pub const COX_CORNER: &str = "tt";

// Points within three decades of the lowest current of a curve are left out
// of the window, as leakage and ngspice's gmin across the junctions bend
// gm/ID there.
pub const FLOOR_MARGIN: f64 = 1e3;
pub const LOW_SIDE: f64 = 0.9;
// A quarter of the weak-inversion gm/ID is reached near if = 50. The window
// stops there rather than at if = 100, as the SKY130 curves bend away from
// ACM above it and the sizing biases no device that high.
pub const HIGH_SIDE: f64 = 0.25;
pub const WINDOW_POINTS_MIN: usize = 8;

pub const SIGNIFICANT_DIGITS: usize = 4;

const KINDS: [MosKind; 2] = [MosKind::Nmos, MosKind::Pmos];
const WORKERS: usize = 2;

pub fn kind_named(text: &str) -> Option<MosKind> {
    KINDS.into_iter().find(|kind| kind.key() == text)
}

// DATA FILES

// Everything that the fit measures, as its CSV files hold it.
pub struct Data {
    pub sweeps: Vec<Sweep>,
    pub pairs: Vec<PairSample>,
    pub stack_pairs: Vec<StackPair>,
    pub capacitances: Vec<GateCapacitance>,
}

pub struct Paths {
    pub sweep_csv: PathBuf,
    pub mismatch_csv: PathBuf,
    pub stack_mismatch_csv: PathBuf,
    pub cox_csv: PathBuf,
    pub fitted: PathBuf,
}

impl Paths {
    pub fn new(kits_root: &Path, data: &Path, kit: &str) -> Paths {
        Paths {
            sweep_csv: data.join(format!("{kit}_sweep.csv")),
            mismatch_csv: data.join(format!("{kit}_mismatch.csv")),
            stack_mismatch_csv: data.join(format!("{kit}_stack_mismatch.csv")),
            cox_csv: data.join(format!("{kit}_cox.csv")),
            fitted: kits_root.join(kit).join("fitted.toml"),
        }
    }

    pub fn sources(&self) -> String {
        format!(
            "{}, {}, {} and {}",
            self.sweep_csv.display(),
            self.mismatch_csv.display(),
            self.stack_mismatch_csv.display(),
            self.cox_csv.display()
        )
    }
}

pub fn read_data(paths: &Paths) -> Result<Data> {
    Ok(Data {
        sweeps: read_sweeps(&paths.sweep_csv)?,
        pairs: read_pairs(&paths.mismatch_csv)?,
        stack_pairs: read_stack_pairs(&paths.stack_mismatch_csv)?,
        capacitances: read_capacitances(&paths.cox_csv)?,
    })
}

pub fn regress_files(kit: &Kit, paths: &Paths) -> Result<Fitted> {
    regress(kit, &read_data(paths)?)
}

pub fn check(kits_root: &Path, data: &Path, kit_name: &str) -> Result<Paths> {
    let kit = Kit::load(kits_root, kit_name)?;
    let paths = Paths::new(kits_root, data, kit_name);
    let computed = regress_files(&kit, &paths)?;
    let written = Fitted::load(kits_root, kit_name)?;
    if let Some(difference) = first_difference(&computed, &written) {
        bail!("{}: {difference}", paths.fitted.display());
    }
    Ok(paths)
}

// RUN

// Runs the jobs on WORKERS threads, keeping results in job order.
fn run_jobs<J: Sync, R: Send>(jobs: &[J], work: impl Fn(&J) -> Result<R> + Sync) -> Result<Vec<R>> {
    let next = Mutex::new(0usize);
    let results: Mutex<Vec<Option<Result<R>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..WORKERS.min(jobs.len()) {
            scope.spawn(|| loop {
                let index = {
                    let mut next = next.lock().unwrap();
                    let index = *next;
                    *next += 1;
                    index
                };
                if index >= jobs.len() {
                    break;
                }
                let result = work(&jobs[index]);
                let failed = result.is_err();
                results.lock().unwrap()[index] = Some(result);
                if failed {
                    *next.lock().unwrap() = jobs.len();
                }
            });
        }
    });
    let mut out = Vec::new();
    for result in results.into_inner().unwrap() {
        match result {
            Some(result) => out.push(result?),
            None => bail!("a fit run was stopped after another failed"),
        }
    }
    Ok(out)
}

pub struct Report {
    pub paths: Paths,
    pub fitted: Fitted,
    pub seconds: f64,
}

enum Job<'a> {
    Sweep(MosKind, &'a Corner),
    Cox(MosKind),
    Mismatch(MosKind, Vec<Bias>),
    Stacks(MosKind, Vec<StackBias>),
}

enum Outcome {
    Sweep(Sweep),
    Capacitances(Vec<GateCapacitance>),
    Pairs(Vec<PairSample>),
    StackPairs(Vec<StackPair>),
}

pub fn fit(kits_root: &Path, data: &Path, signoff: &Path, runs: &Path, kit_name: &str) -> Result<Report> {
    let started = Instant::now();
    let kit = Kit::load(kits_root, kit_name)?;
    let simulation = Simulation::load(kits_root, kit_name)?;
    let corners = corners(&signoff.join(format!("potentiostat_{kit_name}.limits.toml")))?;
    let Some(typical) = corners.iter().find(|c| c.name == MISMATCH_CORNER) else {
        bail!("the limits of {kit_name} have no corner {MISMATCH_CORNER}");
    };
    let Some(nominal) = corners.iter().find(|c| c.name == COX_CORNER) else {
        bail!("the limits of {kit_name} have no corner {COX_CORNER}");
    };
    let runs = runs.join(kit_name);

    let run = |job: &Job| -> Result<Outcome> {
        let (folder, deck, raw_name) = match job {
            Job::Sweep(kind, corner) => (
                format!("sweep_{}_{}", kind.key(), corner.name),
                sweep_deck(&kit, &simulation, *kind, corner),
                "sweep.raw",
            ),
            Job::Cox(kind) => (
                format!("cox_{}", kind.key()),
                cox_deck(&kit, &simulation, *kind, nominal),
                "cox.raw",
            ),
            Job::Mismatch(kind, biases) => (
                format!("mismatch_{}", kind.key()),
                mismatch_deck(&kit, &simulation, *kind, typical, biases),
                "mismatch.raw",
            ),
            Job::Stacks(kind, biases) => (
                format!("stack_mismatch_{}", kind.key()),
                stack_mismatch_deck(&kit, &simulation, *kind, typical, biases),
                "stack_mismatch.raw",
            ),
        };
        let folder = runs.join(folder);
        let raw = run_ngspice(&simulation, &folder, &deck, raw_name)?;
        let outcome = match job {
            Job::Sweep(kind, corner) => sweep_from_raw(&raw, *kind, corner).map(Outcome::Sweep),
            Job::Cox(kind) => capacitances_from_raw(&raw, *kind, nominal).map(Outcome::Capacitances),
            Job::Mismatch(kind, biases) => pairs_from_raw(&raw, *kind, biases).map(Outcome::Pairs),
            Job::Stacks(kind, biases) => stack_pairs_from_raw(&raw, *kind, biases).map(Outcome::StackPairs),
        };
        outcome.map_err(|e| Error::new(format!("{}: {e}", folder.display())))
    };

    let mut jobs: Vec<Job> = KINDS
        .iter()
        .flat_map(|kind| corners.iter().map(move |corner| Job::Sweep(*kind, corner)))
        .collect();
    jobs.extend(KINDS.map(Job::Cox));
    let mut sweeps = Vec::new();
    let mut capacitances = Vec::new();
    for outcome in run_jobs(&jobs, run)? {
        match outcome {
            Outcome::Sweep(sweep) => sweeps.push(sweep),
            Outcome::Capacitances(rows) => capacitances.extend(rows),
            _ => unreachable!(),
        }
    }

    let mut jobs = Vec::new();
    for kind in KINDS {
        let mut fits = Vec::new();
        for sweep in sweeps
            .iter()
            .filter(|s| s.device == kind && s.corner == MISMATCH_CORNER)
        {
            fits.extend(sweep.fits()?);
        }
        jobs.push(Job::Mismatch(kind, biases(&fits)?));
        jobs.push(Job::Stacks(kind, stack_biases(&fits)?));
    }
    let mut pairs = Vec::new();
    let mut stack_pairs = Vec::new();
    for outcome in run_jobs(&jobs, run)? {
        match outcome {
            Outcome::Pairs(samples) => pairs.extend(samples),
            Outcome::StackPairs(samples) => stack_pairs.extend(samples),
            _ => unreachable!(),
        }
    }

    let paths = Paths::new(kits_root, data, kit_name);
    std::fs::create_dir_all(data).map_err(|e| Error::new(format!("cannot make {} ({e})", data.display())))?;
    let write = |path: &Path, text: &str| {
        std::fs::write(path, text).map_err(|e| Error::new(format!("cannot write {} ({e})", path.display())))
    };
    let generated = format!("# Written by pistil-gen fit --kit {kit_name}.\n");
    write(&paths.sweep_csv, &(generated.clone() + &write_sweeps(&sweeps)?))?;
    write(&paths.mismatch_csv, &(generated.clone() + &write_pairs(&pairs)))?;
    write(
        &paths.stack_mismatch_csv,
        &(generated.clone() + &write_stack_pairs(&stack_pairs)),
    )?;
    write(&paths.cox_csv, &(generated + &write_capacitances(&capacitances)))?;
    let fitted = regress_files(&kit, &paths)?;
    write(&paths.fitted, &fitted_text(kit_name, &fitted, &paths)?)?;
    Ok(Report {
        paths,
        fitted,
        seconds: started.elapsed().as_secs_f64(),
    })
}
