use super::device::SizedDevice;
use super::limits::Corner;
use super::model::{offset_variances, worst, Matched, Operating};
use super::Role;
use crate::fitted::DeviceFit;

#[derive(Clone, Debug, PartialEq)]
pub struct OffsetTerm {
    pub role: Role,
    pub variance_v2: Vec<(String, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OffsetBudget {
    pub target_v: f64,
    // the target that the OTA was sized for, above target_v only where no
    // OTA meets target_v
    pub sized_for_v: f64,
    // why no OTA meets target_v, where that is so
    pub missed: Option<String>,
    pub limit_v: f64,
    pub terms: Vec<OffsetTerm>,
    pub total_v: Vec<(String, f64)>,
}

impl OffsetBudget {
    pub fn worst(&self) -> &(String, f64) {
        worst(&self.total_v).expect("the budget is evaluated at one corner or more")
    }
}

pub(super) struct OffsetContext<'a> {
    pub(super) target_v: f64,
    pub(super) corners: &'a [Corner],
    pub(super) others: Vec<(&'a SizedDevice, &'a DeviceFit)>,
}

impl OffsetContext<'_> {
    // Variance of each term at each corner, the pair first.
    fn variances(&self, pair: &[Operating], pair_matched: &[Matched]) -> Vec<Vec<f64>> {
        self.corners
            .iter()
            .enumerate()
            .map(|(index, corner)| {
                let mut devices = vec![pair_matched[index].clone()];
                for (sized, fit) in &self.others {
                    devices.push(sized.matched(&corner.name, fit));
                }
                offset_variances(pair[index].gm_s, &devices).0
            })
            .collect()
    }
}

// Terms in the order of equation 16: M7-8, M9-10, M1-2, M3-4.
pub(super) fn offset_budget(
    pair: &SizedDevice,
    pmos: &DeviceFit,
    context: &OffsetContext,
    limit_v: f64,
) -> OffsetBudget {
    let points: Vec<Operating> = context.corners.iter().map(|c| pair.at(&c.name).clone()).collect();
    let matched: Vec<Matched> = context.corners.iter().map(|c| pair.matched(&c.name, pmos)).collect();
    let variances = context.variances(&points, &matched);
    let mut roles = vec![Role::Pair];
    roles.extend(context.others.iter().map(|(sized, _)| sized.role));
    let mut terms: Vec<OffsetTerm> = roles
        .iter()
        .enumerate()
        .map(|(index, role)| OffsetTerm {
            role: *role,
            variance_v2: context
                .corners
                .iter()
                .zip(&variances)
                .map(|(corner, terms)| (corner.name.clone(), terms[index]))
                .collect(),
        })
        .collect();
    let pair_term = terms.remove(0);
    terms.insert(2, pair_term);
    let total_v = context
        .corners
        .iter()
        .zip(&variances)
        .map(|(corner, terms)| (corner.name.clone(), terms.iter().sum::<f64>().sqrt()))
        .collect();
    OffsetBudget {
        target_v: context.target_v,
        sized_for_v: context.target_v,
        missed: None,
        limit_v,
        terms,
        total_v,
    }
}
