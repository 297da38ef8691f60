use pistil::fit::{
    self, fit_window, pelgrom, read_pairs, read_sweeps, write_pairs, write_sweeps, PairSample, Paths, Sweep,
    FLOOR_MARGIN, HIGH_SIDE,
};
use pistil::fitted::{pinch_off, thermal_voltage, Fitted};
use pistil::kit::{Kit, MosKind};
use pistil::simulation::Raw;
use std::fs;
use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("fit").join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

// Xorshift64* with Box-Muller, so that the samples are the same on every run.
struct Normal {
    state: u64,
}

impl Normal {
    fn new(seed: u64) -> Normal {
        Normal { state: seed }
    }

    fn uniform(&mut self) -> f64 {
        self.state ^= self.state >> 12;
        self.state ^= self.state << 25;
        self.state ^= self.state >> 27;
        let value = self.state.wrapping_mul(0x2545_F491_4F6C_DD1D);
        ((value >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }

    fn next(&mut self) -> f64 {
        let (u, v) = (self.uniform(), self.uniform());
        (-2.0 * u.ln()).sqrt() * (2.0 * std::f64::consts::PI * v).cos()
    }
}

// ACM drain current, with the inversion level found by bisection on ln if.
fn acm_current(vg: f64, specific_current: f64, slope: f64, vt0: f64, ut: f64) -> f64 {
    let target = (vg - vt0) / (slope * ut);
    let (mut low, mut high) = (-60.0f64, 30.0f64);
    for _ in 0..200 {
        let middle = (low + high) / 2.0;
        if pinch_off(middle.exp()) < target {
            low = middle;
        } else {
            high = middle;
        }
    }
    specific_current * ((low + high) / 2.0).exp()
}

// ACM FIT

const ISQ_NA: f64 = 85.0;
const SLOPE: f64 = 1.42;
const VT0: f64 = 0.71;

fn synthetic_sweep(floor: f64) -> Sweep {
    let lengths = vec![1.0, 5.0, 20.0, 20.0];
    let series = vec![1, 1, 1, 2];
    let temp = 27.0;
    let ut = thermal_voltage(temp);
    let vg: Vec<f64> = (0..=100).map(|k| k as f64 * 0.025).collect();
    let id = lengths
        .iter()
        .zip(&series)
        .map(|(length, units)| {
            let specific = ISQ_NA * 1e-9 * 10.0 / (length * *units as f64);
            vg.iter()
                .map(|v| acm_current(*v, specific, SLOPE, VT0, ut) + floor)
                .collect()
        })
        .collect();
    Sweep {
        device: MosKind::Nmos,
        corner: "tt".into(),
        temp,
        width_um: 10.0,
        lengths_um: lengths,
        series,
        vg,
        id,
    }
}

#[test]
fn acm_fit_recovers_isq_slope_and_vt0() {
    let sweep = synthetic_sweep(1e-12);
    for fit in sweep.fits().unwrap() {
        assert!((fit.isq_na / ISQ_NA - 1.0).abs() < 2e-3, "{fit:?}");
        assert!((fit.slope / SLOPE - 1.0).abs() < 1e-3, "{fit:?}");
        assert!((fit.vt0_v - VT0).abs() < 2e-4, "{fit:?}");
        assert!(fit.residual_mv < 0.05, "{fit:?}");
    }
}

#[test]
fn acm_fit_leaves_out_the_floor() {
    let sweep = synthetic_sweep(1e-12);
    let window = fit_window(&sweep.vg, &sweep.id[2]).unwrap();
    let floor = sweep.id[2].iter().cloned().fold(f64::INFINITY, f64::min);
    assert!(sweep.id[2][window.start] >= FLOOR_MARGIN * floor);
    assert!(sweep.id[2][window.start - 1] < FLOOR_MARGIN * floor);

    let ratio = fit::measured_gm_over_id(&sweep.vg, &sweep.id[2]);
    let peak = ratio[window.start].unwrap();
    assert!(ratio[window.end - 1].unwrap() >= HIGH_SIDE * peak);
    assert!(ratio[window.end].unwrap() < HIGH_SIDE * peak);
}

#[test]
fn a_curve_without_a_window_is_refused() {
    let vg: Vec<f64> = (0..20).map(|k| k as f64 * 0.025).collect();
    let flat = vec![1e-9; 20];
    let error = fit_window(&vg, &flat).unwrap_err();
    assert!(error.0.contains("three decades"), "{error}");
}

// MISMATCH

const AVT_MV_UM: f64 = 7.5;
const ABETA_PCT_UM: f64 = 0.9;

fn synthetic_pairs(avt_mv_um: f64, abeta_pct_um: f64, seed: u64) -> Vec<PairSample> {
    let mut normal = Normal::new(seed);
    let ut = thermal_voltage(27.0);
    let specific = ISQ_NA * 1e-9;
    let weak = VT0 + SLOPE * ut * pinch_off(0.1);
    let strong = VT0 + SLOPE * ut * pinch_off(30.0);
    let step = 0.005;
    let mut samples = Vec::new();
    for side in [2.0, 5.0, 10.0] {
        let sigma_vt = avt_mv_um * 1e-3 / side;
        let sigma_beta = abeta_pct_um * 1e-2 / side;
        for sample in 0..200 {
            let mut device = || {
                let vt = VT0 + sigma_vt * normal.next();
                let beta = 1.0 + sigma_beta * normal.next();
                [weak - step, weak + step, strong - step, strong + step]
                    .map(|vg| acm_current(vg, specific * beta, SLOPE, vt, ut))
            };
            let a = device();
            let b = device();
            samples.push(PairSample {
                device: MosKind::Pmos,
                side_um: side,
                sample,
                weak_vg: (weak * 1e3).round() / 1e3,
                strong_vg: (strong * 1e3).round() / 1e3,
                step,
                a,
                b,
            });
        }
    }
    samples
}

#[test]
fn pair_difference_separates_vt_and_beta() {
    let ut = thermal_voltage(27.0);
    let at = |vt: f64, beta: f64| [0.60, 0.61, 1.00, 1.01].map(|vg| acm_current(vg, 1e-7 * beta, SLOPE, vt, ut));
    let pair = |a, b| PairSample {
        device: MosKind::Nmos,
        side_um: 4.0,
        sample: 0,
        weak_vg: 0.605,
        strong_vg: 1.005,
        step: 0.005,
        a,
        b,
    };
    let (dvt, dbeta) = pair(at(VT0 + 0.002, 1.0), at(VT0, 1.0)).difference();
    assert!((dvt - 0.002).abs() < 2e-5 && dbeta.abs() < 2e-4, "{dvt} {dbeta}");
    let (dvt, dbeta) = pair(at(VT0, 1.01), at(VT0, 1.0)).difference();
    assert!(dvt.abs() < 2e-5 && (dbeta - 0.00995).abs() < 2e-4, "{dvt} {dbeta}");
}

#[test]
fn mismatch_regression_recovers_avt_and_abeta() {
    for (avt, abeta, seed) in [(AVT_MV_UM, ABETA_PCT_UM, 11), (4.5, 0.4, 12), (12.0, 1.5, 13)] {
        let samples = synthetic_pairs(avt, abeta, seed);
        let refs: Vec<&PairSample> = samples.iter().collect();
        let result = pelgrom(&refs).unwrap();
        assert!((result.avt_mv_um / avt - 1.0).abs() < 0.08, "{result:?}");
        assert!((result.abeta_pct_um / abeta - 1.0).abs() < 0.1, "{result:?}");
        assert_eq!(result.areas.len(), 3);
    }
}

#[test]
fn mismatch_regression_needs_three_areas() {
    let samples = synthetic_pairs(AVT_MV_UM, ABETA_PCT_UM, 14);
    let two: Vec<&PairSample> = samples.iter().filter(|s| s.side_um != 10.0).collect();
    let error = pelgrom(&two).unwrap_err();
    assert!(error.0.contains("three or more gate areas"), "{error}");
}

// CSV FILES

#[test]
fn csv_files_read_back_what_was_written() {
    let dir = scratch("round_trip");
    let samples = synthetic_pairs(AVT_MV_UM, ABETA_PCT_UM, 15);
    fs::write(dir.join("pairs.csv"), write_pairs(&samples)).unwrap();
    let back = read_pairs(&dir.join("pairs.csv")).unwrap();
    assert_eq!(back.len(), samples.len());
    for (a, b) in back.iter().zip(&samples) {
        assert_eq!(a.side_um, b.side_um);
        for (x, y) in a.a.iter().chain(&a.b).zip(b.a.iter().chain(&b.b)) {
            assert!((x / y - 1.0).abs() < 1e-8);
        }
    }
    let sweep = synthetic_sweep(1e-12);
    fs::write(dir.join("sweep.csv"), write_sweeps(&[sweep.clone()]).unwrap()).unwrap();
    let back = read_sweeps(&dir.join("sweep.csv")).unwrap();
    assert_eq!(back.len(), 1);
    assert_eq!(back[0].lengths_um, sweep.lengths_um);
    assert_eq!(back[0].series, sweep.series);
    assert_eq!(back[0].vg.len(), sweep.vg.len());
}

#[test]
fn a_missing_csv_fails() {
    let dir = scratch("missing");
    let error = read_sweeps(&dir.join("nothing.csv")).unwrap_err();
    assert!(
        error.0.starts_with("cannot read") && error.0.contains("nothing.csv"),
        "{error}"
    );
    let error = read_pairs(&dir.join("nothing.csv")).unwrap_err();
    assert!(error.0.starts_with("cannot read"), "{error}");
}

#[test]
fn an_empty_csv_fails() {
    let dir = scratch("empty");
    fs::write(dir.join("empty.csv"), "").unwrap();
    let error = read_sweeps(&dir.join("empty.csv")).unwrap_err();
    assert!(error.0.ends_with("is empty"), "{error}");
    let error = read_pairs(&dir.join("empty.csv")).unwrap_err();
    assert!(error.0.ends_with("is empty"), "{error}");
}

#[test]
fn a_garbled_row_fails_with_its_line() {
    let dir = scratch("garbled");
    let samples = synthetic_pairs(AVT_MV_UM, ABETA_PCT_UM, 16);
    let text = write_pairs(&samples);
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[7] = lines[7].replacen("e-", "x-", 1);
    fs::write(dir.join("pairs.csv"), lines.join("\n")).unwrap();
    let error = read_pairs(&dir.join("pairs.csv")).unwrap_err();
    assert!(
        error.0.contains("line 8:") && error.0.contains("not a number"),
        "{error}"
    );

    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[3].push_str(",1e-9");
    fs::write(dir.join("pairs.csv"), lines.join("\n")).unwrap();
    let error = read_pairs(&dir.join("pairs.csv")).unwrap_err();
    assert!(error.0.contains("line 4:") && error.0.contains("15 fields"), "{error}");

    let sweep = write_sweeps(&[synthetic_sweep(1e-12)]).unwrap();
    let garbled = sweep.replacen("\nnmos,tt,27,0.05,", "\nnmos,tt,27,0.05,-", 1);
    fs::write(dir.join("sweep.csv"), garbled).unwrap();
    let error = read_sweeps(&dir.join("sweep.csv")).unwrap_err();
    assert!(
        error.0.contains("line 4:") && error.0.contains("not positive"),
        "{error}"
    );
}

// CHECK

fn committed(kit: &str) -> (Kit, Paths) {
    let kits = root().join("kits");
    (
        Kit::load(&kits, kit).unwrap(),
        Paths::new(&kits, &root().join("tests/cases/fit"), kit),
    )
}

#[test]
fn committed_fits_match_their_csv_files() {
    for kit in ["sky130", "sg13g2"] {
        let (loaded, paths) = committed(kit);
        let computed = fit::regress_files(&loaded, &paths).unwrap();
        let written = Fitted::load(&root().join("kits"), kit).unwrap();
        assert_eq!(fit::first_difference(&computed, &written), None, "{kit}");
        let first = fs::read_to_string(&paths.fitted).unwrap();
        let first = first.lines().next().unwrap();
        assert_eq!(
            first,
            format!(
                "# Written by pistil-gen fit --kit {kit} from tests/cases/fit/{kit}_sweep.csv and tests/cases/fit/{kit}_mismatch.csv."
            )
        );
    }
}

#[test]
fn a_value_just_past_its_rounding_is_named() {
    let (kit, paths) = committed("sky130");
    let computed = fit::regress_files(&kit, &paths).unwrap();
    let rounded = fit::rounded(&computed);
    let unit = |value: f64| 10f64.powi(value.abs().log10().floor() as i32 - 3);

    let mut inside = rounded.clone();
    inside.pmos.acm[3].slope = computed.pmos.acm[3].slope + 0.45 * unit(computed.pmos.acm[3].slope);
    assert_eq!(fit::first_difference(&computed, &inside), None);

    let mut outside = rounded.clone();
    outside.pmos.acm[3].slope = computed.pmos.acm[3].slope + 0.55 * unit(computed.pmos.acm[3].slope);
    let message = fit::first_difference(&computed, &outside).unwrap();
    assert!(
        message.starts_with("pmos.acm[3]") && message.contains("slope"),
        "{message}"
    );

    let mut outside = rounded.clone();
    outside.nmos.avt_mv_um = computed.nmos.avt_mv_um - 0.55 * unit(computed.nmos.avt_mv_um);
    let message = fit::first_difference(&computed, &outside).unwrap();
    assert!(message.starts_with("nmos.avt_mv_um"), "{message}");
}

#[test]
fn fitted_avt_lands_near_the_kit_figures() {
    // Per-device kit figures: SKY130 models_global.spice and SG13G2
    // sg13g2_moshv_mismatch.lib, in mV um.
    for (kit, nmos, pmos) in [("sky130", 8.2, 12.0), ("sg13g2", 7.0, 4.5)] {
        let fitted = Fitted::load(&root().join("kits"), kit).unwrap();
        assert!((fitted.nmos.avt_mv_um / nmos - 1.0).abs() < 0.15, "{kit} nmos");
        assert!((fitted.pmos.avt_mv_um / pmos - 1.0).abs() < 0.15, "{kit} pmos");
    }
}

// RAW FILES

const RAW: &str = "Title: t\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(sw)\tvoltage\n\t1\ti(vd0)\tcurrent\nValues:\n 0\t0.0\n\t1.5e-12\n 1\t0.1\n\t2.5e-11\n";

#[test]
fn raw_file_reads_its_vectors() {
    let raw = Raw::parse(RAW, "test.raw").unwrap();
    assert_eq!(raw.vector("i(vd0)").unwrap(), &[1.5e-12, 2.5e-11]);
    assert!(raw.vector("i(vd1)").is_err());
}

#[test]
fn a_garbled_or_short_raw_file_fails() {
    let error = Raw::parse(&RAW.replace("2.5e-11", "2.5e-1l"), "test.raw").unwrap_err();
    assert!(
        error.0.contains("line 13") && error.0.contains("not a number"),
        "{error}"
    );
    let error = Raw::parse(&RAW.replace(" 1\t0.1\n\t2.5e-11\n", ""), "test.raw").unwrap_err();
    assert!(error.0.contains("1 of 2 points"), "{error}");
    let error = Raw::parse("", "test.raw").unwrap_err();
    assert!(error.0.contains("no variable or point count"), "{error}");
}
