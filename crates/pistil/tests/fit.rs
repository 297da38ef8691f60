use pistil::fit::{
    self, capacitance, device_cox, fit_window, oxide_capacitance, pelgrom, read_capacitances, read_pairs,
    read_stack_pairs, read_sweeps, stack_spreads, write_capacitances, write_pairs, write_stack_pairs, write_sweeps,
    GateCapacitance, PairSample, Paths, StackPair, Sweep, FLOOR_MARGIN, HIGH_SIDE,
};
use pistil::fitted::{pair_sigma, pinch_off, thermal_voltage, Fitted};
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

// STACK MISMATCH

// Pairs of stacks drawn as single devices of the stack's area, so that the
// constants carry over exactly.
fn synthetic_stack_pairs(avt_mv_um: f64, abeta_pct_um: f64, seed: u64, count: usize) -> Vec<StackPair> {
    let mut normal = Normal::new(seed);
    let ut = thermal_voltage(27.0);
    let weak = VT0 + SLOPE * ut * pinch_off(0.1);
    let strong = VT0 + SLOPE * ut * pinch_off(30.0);
    let step = 0.005;
    let mut samples = Vec::new();
    for series in [4, 8] {
        let area = 20.0 * series as f64;
        let specific = ISQ_NA * 1e-9 / (20.0 * series as f64);
        let sigma_vt = avt_mv_um * 1e-3 / area.sqrt();
        let sigma_beta = abeta_pct_um * 1e-2 / area.sqrt();
        for sample in 0..count {
            let mut device = || {
                let vt = VT0 + sigma_vt * normal.next();
                let beta = 1.0 + sigma_beta * normal.next();
                [weak - step, weak + step, strong - step, strong + step]
                    .map(|vg| acm_current(vg, specific * beta, SLOPE, vt, ut))
            };
            let a = device();
            let b = device();
            samples.push(StackPair {
                device: MosKind::Nmos,
                width_um: 1.0,
                length_um: 20.0,
                series,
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
fn stack_spreads_land_on_the_prediction() {
    let samples = synthetic_stack_pairs(AVT_MV_UM, ABETA_PCT_UM, 21, 200);
    let refs: Vec<&StackPair> = samples.iter().collect();
    let spreads = stack_spreads(&refs, AVT_MV_UM, ABETA_PCT_UM).unwrap();
    assert_eq!(spreads.len(), 2);
    for (spread, series) in spreads.iter().zip([4, 8]) {
        assert_eq!(spread.series, series);
        assert_eq!(spread.samples, 200);
        assert_eq!(spread.area_um2, 20.0 * series as f64);
        assert!((spread.predicted_vt_mv - pair_sigma(AVT_MV_UM, spread.area_um2)).abs() < 1e-12);
        assert!(
            (spread.sigma_vt_mv / spread.predicted_vt_mv - 1.0).abs() < 0.12,
            "{spread:?}"
        );
        assert!(
            (spread.sigma_beta_pct / spread.predicted_beta_pct - 1.0).abs() < 0.15,
            "{spread:?}"
        );
    }

    let reversed: Vec<&StackPair> = samples.iter().rev().collect();
    let again = stack_spreads(&reversed, AVT_MV_UM, ABETA_PCT_UM).unwrap();
    for (a, b) in again.iter().zip(&spreads) {
        assert_eq!((a.series, a.samples), (b.series, b.samples));
        assert!((a.sigma_vt_mv / b.sigma_vt_mv - 1.0).abs() < 1e-12, "{a:?}");
        assert!((a.sigma_beta_pct / b.sigma_beta_pct - 1.0).abs() < 1e-12, "{a:?}");
    }
}

#[test]
fn pair_sigma_is_root_two_over_the_device_figure() {
    assert!((pair_sigma(8.0, 64.0) - 2f64.sqrt()).abs() < 1e-12);
    assert!((pair_sigma(0.5, 100.0) - 0.05 * 2f64.sqrt()).abs() < 1e-12);
}

#[test]
fn a_stack_with_few_samples_is_refused() {
    let samples = synthetic_stack_pairs(AVT_MV_UM, ABETA_PCT_UM, 22, 9);
    let refs: Vec<&StackPair> = samples.iter().collect();
    let error = stack_spreads(&refs, AVT_MV_UM, ABETA_PCT_UM).unwrap_err();
    assert!(error.0.contains("9 samples, fewer than 10"), "{error}");
    let error = stack_spreads(&[], AVT_MV_UM, ABETA_PCT_UM).unwrap_err();
    assert!(error.0.contains("no stack pair"), "{error}");
}

#[test]
fn stack_csv_reads_back_and_refuses_garbled_rows() {
    let dir = scratch("stacks");
    let samples = synthetic_stack_pairs(AVT_MV_UM, ABETA_PCT_UM, 23, 12);
    let text = write_stack_pairs(&samples);
    fs::write(dir.join("stacks.csv"), &text).unwrap();
    let back = read_stack_pairs(&dir.join("stacks.csv")).unwrap();
    assert_eq!(back.len(), samples.len());
    for (a, b) in back.iter().zip(&samples) {
        assert_eq!(
            (a.series, a.length_um, a.width_um, a.sample),
            (b.series, b.length_um, b.width_um, b.sample)
        );
        for (x, y) in a.a.iter().chain(&a.b).zip(b.a.iter().chain(&b.b)) {
            assert!((x / y - 1.0).abs() < 1e-8);
        }
    }

    let single = text.replacen("\nnmos,1,20,4,3,", "\nnmos,1,20,1,3,", 1);
    fs::write(dir.join("single.csv"), single).unwrap();
    let error = read_stack_pairs(&dir.join("single.csv")).unwrap_err();
    assert!(error.0.contains("line 5: series 1 is not a stack"), "{error}");

    let half = text.replacen("\nnmos,1,20,4,3,", "\nnmos,1,20,4.5,3,", 1);
    fs::write(dir.join("half.csv"), half).unwrap();
    let error = read_stack_pairs(&dir.join("half.csv")).unwrap_err();
    assert!(error.0.contains("line 5: series is not a count: '4.5'"), "{error}");

    let mismatch_header = write_pairs(&synthetic_pairs(AVT_MV_UM, ABETA_PCT_UM, 24));
    fs::write(dir.join("header.csv"), mismatch_header).unwrap();
    let error = read_stack_pairs(&dir.join("header.csv")).unwrap_err();
    assert!(error.0.contains("the header is not device,width_um"), "{error}");

    let error = read_stack_pairs(&dir.join("nothing.csv")).unwrap_err();
    assert!(error.0.starts_with("cannot read"), "{error}");
}

// GATE CAPACITANCE

fn gate(device: MosKind, length_um: f64, capacitance_f: f64) -> GateCapacitance {
    GateCapacitance {
        device,
        corner: "tt".into(),
        temp: 27.0,
        vgs_v: 2.5,
        frequency_hz: 1e3,
        width_um: 10.0,
        length_um,
        capacitance_f,
    }
}

#[test]
fn capacitance_comes_from_the_imaginary_current() {
    // 1 pF at 1 kHz draws 2 pi 1e-9 A.
    let value = capacitance(2.0 * std::f64::consts::PI * 1e-9, 1e3);
    assert!((value - 1e-12).abs() < 1e-24, "{value}");
    let value = capacitance(6.283_185e-8, 1e4);
    assert!((value / 1e-12 - 1.0).abs() < 1e-6, "{value}");

    // 0.3 pF and 0.6 pF at W = 10 um and L = 10 and 20 um leave 0.3 pF on
    // 100 um2.
    let short = gate(MosKind::Nmos, 10.0, 0.3e-12);
    let long = gate(MosKind::Nmos, 20.0, 0.6e-12);
    let cox = oxide_capacitance(&short, &long).unwrap();
    assert!((cox - 3.0).abs() < 1e-9, "{cox}");
    let error = oxide_capacitance(&long, &short).unwrap_err();
    assert!(error.0.contains("two lengths at one width"), "{error}");
    let wide = GateCapacitance {
        width_um: 20.0,
        ..long.clone()
    };
    let error = oxide_capacitance(&short, &wide).unwrap_err();
    assert!(error.0.contains("two lengths at one width"), "{error}");
    let falling = gate(MosKind::Nmos, 20.0, 0.2e-12);
    let error = oxide_capacitance(&short, &falling).unwrap_err();
    assert!(error.0.contains("falls"), "{error}");
}

#[test]
fn device_cox_takes_its_own_rows_in_either_order() {
    let rows = vec![
        gate(MosKind::Nmos, 10.0, 0.29e-12),
        gate(MosKind::Pmos, 20.0, 0.56e-12),
        gate(MosKind::Nmos, 20.0, 0.58e-12),
        gate(MosKind::Pmos, 10.0, 0.28e-12),
    ];
    let nmos = device_cox(&rows, MosKind::Nmos).unwrap();
    let pmos = device_cox(&rows, MosKind::Pmos).unwrap();
    assert!((nmos - 2.9).abs() < 1e-9 && (pmos - 2.8).abs() < 1e-9, "{nmos} {pmos}");
    let reversed: Vec<GateCapacitance> = rows.iter().rev().cloned().collect();
    assert_eq!(device_cox(&reversed, MosKind::Nmos).unwrap(), nmos);
    assert_eq!(device_cox(&reversed, MosKind::Pmos).unwrap(), pmos);

    let error = device_cox(&rows[..3], MosKind::Pmos).unwrap_err();
    assert!(
        error
            .0
            .contains("pmos: Cox needs two gate capacitances, the data hold 1"),
        "{error}"
    );
    let mut three = rows.clone();
    three.push(gate(MosKind::Nmos, 5.0, 0.15e-12));
    let error = device_cox(&three, MosKind::Nmos).unwrap_err();
    assert!(error.0.contains("the data hold 3"), "{error}");
}

#[test]
fn capacitance_csv_reads_back_and_refuses_garbled_rows() {
    let dir = scratch("cox");
    let rows = vec![
        gate(MosKind::Nmos, 10.0, 2.9036553e-13),
        gate(MosKind::Nmos, 20.0, 5.7812475e-13),
    ];
    let text = write_capacitances(&rows);
    fs::write(dir.join("cox.csv"), &text).unwrap();
    let back = read_capacitances(&dir.join("cox.csv")).unwrap();
    assert_eq!(back.len(), 2);
    for (a, b) in back.iter().zip(&rows) {
        assert_eq!((a.device, a.length_um, a.width_um), (b.device, b.length_um, b.width_um));
        assert!((a.capacitance_f / b.capacitance_f - 1.0).abs() < 1e-8);
    }

    fs::write(dir.join("garbled.csv"), text.replacen("e-13", "x-13", 1)).unwrap();
    let error = read_capacitances(&dir.join("garbled.csv")).unwrap_err();
    assert!(error.0.contains("line 2: capacitance_f is not a number"), "{error}");

    fs::write(dir.join("negative.csv"), text.replacen(",5.78", ",-5.78", 1)).unwrap();
    let error = read_capacitances(&dir.join("negative.csv")).unwrap_err();
    assert!(error.0.contains("line 3: capacitance_f is not positive"), "{error}");

    fs::write(dir.join("short.csv"), text.replacen(",tt,27,", ",tt,", 1)).unwrap();
    let error = read_capacitances(&dir.join("short.csv")).unwrap_err();
    assert!(error.0.contains("line 2: 7 fields"), "{error}");

    let error = read_capacitances(&dir.join("nothing.csv")).unwrap_err();
    assert!(error.0.starts_with("cannot read"), "{error}");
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
fn leading_comment_lines_are_skipped_and_counted() {
    let dir = scratch("comment");
    let rows = vec![gate(MosKind::Nmos, 10.0, 0.29e-12), gate(MosKind::Nmos, 20.0, 0.58e-12)];
    let text = format!(
        "# Written by pistil-gen fit --kit nokit.\n{}",
        write_capacitances(&rows)
    );
    fs::write(dir.join("cox.csv"), &text).unwrap();
    assert_eq!(read_capacitances(&dir.join("cox.csv")).unwrap().len(), 2);

    fs::write(dir.join("garbled.csv"), text.replacen(",20,", ",2O,", 1)).unwrap();
    let error = read_capacitances(&dir.join("garbled.csv")).unwrap_err();
    assert!(error.0.contains("line 4: length_um is not a number"), "{error}");

    let late = format!("{}# a late comment\n", write_capacitances(&rows));
    fs::write(dir.join("late.csv"), late).unwrap();
    let error = read_capacitances(&dir.join("late.csv")).unwrap_err();
    assert!(error.0.contains("line 4: 1 fields"), "{error}");

    fs::write(dir.join("only.csv"), "# Written by pistil-gen fit --kit nokit.\n").unwrap();
    let error = read_capacitances(&dir.join("only.csv")).unwrap_err();
    assert!(error.0.ends_with("is empty"), "{error}");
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
        for csv in [
            &paths.sweep_csv,
            &paths.mismatch_csv,
            &paths.stack_mismatch_csv,
            &paths.cox_csv,
        ] {
            let text = fs::read_to_string(csv).unwrap();
            assert_eq!(
                text.lines().next().unwrap(),
                format!("# Written by pistil-gen fit --kit {kit}."),
                "{}",
                csv.display()
            );
        }
        let first = fs::read_to_string(&paths.fitted).unwrap();
        let first = first.lines().next().unwrap();
        assert_eq!(
            first,
            format!(
                "# Written by pistil-gen fit --kit {kit} from tests/cases/fit/{kit}_sweep.csv, tests/cases/fit/{kit}_mismatch.csv, tests/cases/fit/{kit}_stack_mismatch.csv and tests/cases/fit/{kit}_cox.csv."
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

    let mut inside = rounded.clone();
    inside.pmos.cox_ff_um2 = computed.pmos.cox_ff_um2 - 0.45 * unit(computed.pmos.cox_ff_um2);
    assert_eq!(fit::first_difference(&computed, &inside), None);
    let mut outside = rounded.clone();
    outside.pmos.cox_ff_um2 = computed.pmos.cox_ff_um2 + 0.55 * unit(computed.pmos.cox_ff_um2);
    let message = fit::first_difference(&computed, &outside).unwrap();
    assert!(message.starts_with("pmos.cox_ff_um2"), "{message}");

    let sigma = computed.nmos.stack_mismatch[2].sigma_vt_mv;
    let mut inside = rounded.clone();
    inside.nmos.stack_mismatch[2].sigma_vt_mv = sigma + 0.45 * unit(sigma);
    assert_eq!(fit::first_difference(&computed, &inside), None);
    let mut outside = rounded.clone();
    outside.nmos.stack_mismatch[2].sigma_vt_mv = sigma - 0.55 * unit(sigma);
    let message = fit::first_difference(&computed, &outside).unwrap();
    assert!(
        message.starts_with("nmos.stack_mismatch[2] (W = 1 um L = 8 x 20 um) sigma_vt_mv"),
        "{message}"
    );

    let mut fewer = rounded.clone();
    fewer.pmos.stack_mismatch.pop();
    let message = fit::first_difference(&computed, &fewer).unwrap();
    assert!(
        message.starts_with("pmos.stack_mismatch has 2 entries, the data give 3"),
        "{message}"
    );
}

#[test]
fn committed_stacks_and_cox_are_in_place() {
    for kit in ["sky130", "sg13g2"] {
        let fitted = Fitted::load(&root().join("kits"), kit).unwrap();
        for device in [&fitted.nmos, &fitted.pmos] {
            for series in [1, 2, 4, 8] {
                for corner in ["tt", "ss_cold", "ff_hot"] {
                    let fit = device.stack(corner, 20.0, series).unwrap();
                    assert_eq!((fit.series, fit.width_um), (series, 10.0), "{kit}");
                }
            }
            let stacks: Vec<(usize, f64, f64, usize)> = device
                .stack_mismatch
                .iter()
                .map(|m| (m.series, m.width_um, m.area_um2, m.samples))
                .collect();
            assert_eq!(
                stacks,
                [(2, 1.0, 40.0, 200), (4, 1.0, 80.0, 200), (8, 1.0, 160.0, 200)],
                "{kit}"
            );
            assert!(device.cox_ff_um2 > 1.0 && device.cox_ff_um2 < 10.0, "{kit}");
        }
    }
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

const COMPLEX_RAW: &str = "Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\ti(vc0)\tcurrent\nValues:\n 0\t1.000000000000000e+03,0.000000000000000e+00\n\t9.858545e-18,1.824420e-09\n";

#[test]
fn complex_raw_file_keeps_both_parts() {
    let raw = Raw::parse(COMPLEX_RAW, "ac.raw").unwrap();
    assert_eq!(raw.vector("frequency").unwrap(), &[1e3]);
    assert_eq!(raw.vector("i(vc0)").unwrap(), &[9.858545e-18]);
    assert_eq!(raw.imaginary("i(vc0)").unwrap(), &[1.824420e-09]);
    let value = capacitance(raw.imaginary("i(vc0)").unwrap()[0], 1e3);
    assert!((value / 290.3655e-15 - 1.0).abs() < 1e-6, "{value}");

    let error = Raw::parse(RAW, "test.raw").unwrap().imaginary("i(vd0)").unwrap_err();
    assert!(error.0.contains("is real"), "{error}");
    let error = Raw::parse(&COMPLEX_RAW.replace(",1.824420e-09", ""), "ac.raw").unwrap_err();
    assert!(error.0.contains("a real value in a complex plot"), "{error}");
    let error = Raw::parse(&RAW.replace("2.5e-11", "2.5e-11,0.0"), "test.raw").unwrap_err();
    assert!(error.0.contains("a complex value in a real plot"), "{error}");
    let error = Raw::parse(&COMPLEX_RAW.replace("1.824420e-09", "1.82x"), "ac.raw").unwrap_err();
    assert!(
        error.0.contains("line 11") && error.0.contains("not a number"),
        "{error}"
    );
    let error = Raw::parse(&COMPLEX_RAW.replace("Flags: complex", "Flags: odd"), "ac.raw").unwrap_err();
    assert!(error.0.contains("neither real nor complex"), "{error}");
}

// FITTED FILE

fn committed_text(kit: &str) -> String {
    fs::read_to_string(root().join("kits").join(kit).join("fitted.toml")).unwrap()
}

#[test]
fn a_missing_cox_fails_with_one_clear_line() {
    let text = committed_text("sg13g2");
    let start = text.find("[pmos]").unwrap();
    let line = start + text[start..].find("cox_ff_um2 = ").unwrap();
    let end = line + text[line..].find('\n').unwrap() + 1;
    let missing = format!("{}{}", &text[..line], &text[end..]);
    let error = Fitted::parse(&missing, "fitted.toml").unwrap_err();
    assert_eq!(error.0.lines().count(), 1, "{error}");
    assert!(
        error.0.contains("([pmos])") && error.0.ends_with("missing field `cox_ff_um2`"),
        "{error}"
    );

    let zero = text.replacen("cox_ff_um2 = ", "cox_ff_um2 = 0.0 #", 1);
    let error = Fitted::parse(&zero, "fitted.toml").unwrap_err();
    assert!(error.0.contains("nmos holds a value that is zero"), "{error}");
}

#[test]
fn a_garbled_stack_mismatch_entry_fails() {
    let text = committed_text("sky130");
    Fitted::parse(&text, "fitted.toml").unwrap();
    let first = text.find("[[pmos.stack_mismatch]]").unwrap();
    let with = |old: &str, new: &str| {
        let at = first + text[first..].find(old).unwrap();
        format!("{}{new}{}", &text[..at], &text[at + old.len()..])
    };
    for (old, new, expect) in [
        (
            "area_um2 = 40.0",
            "area_um2 = 4.0",
            "pmos.stack_mismatch[0] gives area_um2 = 4",
        ),
        (
            "series = 2",
            "series = 1",
            "pmos.stack_mismatch[0] has 1 units in series",
        ),
        ("samples = 200", "samples = 3", "pmos.stack_mismatch[0] has 3 samples"),
        (
            "sigma_vt_mv = ",
            "sigma_vt_mv = -",
            "pmos.stack_mismatch[0] holds a value that is zero",
        ),
        ("sigma_vt_mv = ", "sigma_vt_mv = \"", "does not parse at line"),
        ("series = 2", "series = 2\nseed = 1504", "unknown field `seed`"),
        ("samples = 200\n", "", "missing field `samples`"),
    ] {
        let error = Fitted::parse(&with(old, new), "fitted.toml").unwrap_err();
        assert_eq!(error.0.lines().count(), 1, "{error}");
        assert!(error.0.contains(expect), "{old} -> {new}: {error}");
    }
}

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
