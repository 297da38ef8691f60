use super::{FLOOR_MARGIN, HIGH_SIDE, LOW_SIDE, WINDOW_POINTS_MIN};
use crate::fitted::pinch_off;
use crate::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Acm {
    pub specific_current: f64,
    pub slope: f64,
    pub vt0: f64,
    pub residual: f64,
}

// Least squares of VG = VT0 + n VP at one IS, returning (VT0, n, rms).
fn line_at(vg: &[f64], id: &[f64], ut: f64, specific_current: f64) -> (f64, f64, f64) {
    let count = vg.len() as f64;
    let vp: Vec<f64> = id.iter().map(|i| ut * pinch_off(i / specific_current)).collect();
    let mean_x = vp.iter().sum::<f64>() / count;
    let mean_y = vg.iter().sum::<f64>() / count;
    let mut sxx = 0.0;
    let mut sxy = 0.0;
    for (x, y) in vp.iter().zip(vg) {
        sxx += (x - mean_x) * (x - mean_x);
        sxy += (x - mean_x) * (y - mean_y);
    }
    let slope = sxy / sxx;
    let vt0 = mean_y - slope * mean_x;
    let square: f64 = vp.iter().zip(vg).map(|(x, y)| (y - vt0 - slope * x).powi(2)).sum();
    (vt0, slope, (square / count).sqrt())
}

// IS by a scan over eight decades below the largest current and two above,
// then a golden-section search around the best step.
pub fn fit_acm(vg: &[f64], id: &[f64], ut: f64) -> Result<Acm> {
    if vg.len() != id.len() || vg.len() < 3 {
        bail!("an ACM fit needs three or more points");
    }
    if id.iter().any(|i| !(*i > 0.0 && i.is_finite())) {
        bail!("an ACM fit needs positive currents");
    }
    let largest = id.iter().cloned().fold(f64::MIN, f64::max).log10();
    let rms = |log_is: f64| line_at(vg, id, ut, 10f64.powf(log_is)).2;
    let step = 0.05;
    let low = largest - 8.0;
    let steps = (10.0 / step) as usize;
    let mut best = 0;
    let mut best_rms = f64::INFINITY;
    for k in 0..=steps {
        let value = rms(low + k as f64 * step);
        if value < best_rms {
            best_rms = value;
            best = k;
        }
    }
    if best == 0 || best == steps {
        bail!(
            "the IS search ends at its bound ({:.3e} A)",
            10f64.powf(low + best as f64 * step)
        );
    }
    let golden = (5f64.sqrt() - 1.0) / 2.0;
    let mut a = low + (best - 1) as f64 * step;
    let mut b = low + (best + 1) as f64 * step;
    let mut c = b - golden * (b - a);
    let mut d = a + golden * (b - a);
    let (mut fc, mut fd) = (rms(c), rms(d));
    for _ in 0..100 {
        if fc < fd {
            b = d;
            d = c;
            fd = fc;
            c = b - golden * (b - a);
            fc = rms(c);
        } else {
            a = c;
            c = d;
            fc = fd;
            d = a + golden * (b - a);
            fd = rms(d);
        }
    }
    let specific_current = 10f64.powf((a + b) / 2.0);
    let (vt0, slope, residual) = line_at(vg, id, ut, specific_current);
    if !(slope > 0.0 && vt0.is_finite()) {
        bail!("the ACM fit gives a slope factor of {slope}");
    }
    Ok(Acm {
        specific_current,
        slope,
        vt0,
        residual,
    })
}

// gm/ID by central differences of ln ID; the end points have none.
pub fn measured_gm_over_id(vg: &[f64], id: &[f64]) -> Vec<Option<f64>> {
    (0..vg.len())
        .map(|i| {
            if i == 0 || i + 1 == vg.len() {
                None
            } else {
                Some((id[i + 1].ln() - id[i - 1].ln()) / (vg[i + 1] - vg[i - 1]))
            }
        })
        .collect()
}

// The fit window as a range of indices: from the gm/ID peak down while gm/ID
// stays above LOW_SIDE of the peak and clear of the floor, and up while it
// stays above HIGH_SIDE of the peak.
pub fn fit_window(vg: &[f64], id: &[f64]) -> Result<std::ops::Range<usize>> {
    let floor = id.iter().cloned().fold(f64::INFINITY, f64::min);
    let ratio = measured_gm_over_id(vg, id);
    let clear = |i: usize| id[i] >= FLOOR_MARGIN * floor && ratio[i].is_some();
    let Some(peak) = (0..vg.len())
        .filter(|&i| clear(i))
        .max_by(|&a, &b| ratio[a].unwrap().total_cmp(&ratio[b].unwrap()))
    else {
        bail!("no point is three decades above the lowest current");
    };
    let top = ratio[peak].unwrap();
    if !(top > 0.0) {
        bail!("gm/ID does not rise anywhere");
    }
    let mut start = peak;
    while start > 0 && clear(start - 1) && ratio[start - 1].unwrap() >= LOW_SIDE * top {
        start -= 1;
    }
    let mut end = peak + 1;
    while end < vg.len() && ratio[end].is_some_and(|r| r >= HIGH_SIDE * top) {
        end += 1;
    }
    if end - start < WINDOW_POINTS_MIN {
        bail!(
            "the fit window holds {} points, fewer than {WINDOW_POINTS_MIN}",
            end - start
        );
    }
    Ok(start..end)
}
