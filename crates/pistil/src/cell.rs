use crate::geometry::Layout;
use crate::kit::{Kit, MosKind};
use crate::netlist::Netlist;
use crate::ring::{dress_stack, enclose_stack};
use crate::stack::{build_stack, StackSpec};
use crate::{bail, Result};

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub netlist: Netlist,
    pub layout: Layout,
}

impl Cell {
    pub fn spice(&self, kit: &Kit) -> Result<String> {
        self.netlist.subckt(kit, &self.name, &self.ports)
    }

    pub fn normalize(&mut self) {
        if let Some(bbox) = self.layout.bbox() {
            self.layout.shift(-bbox.x0, -bbox.y0);
        }
    }
}

pub fn ports(names: &[&str]) -> Vec<String> {
    names.iter().map(|s| s.to_string()).collect()
}

pub fn stack_cell(kit: &Kit, name: &str, ports: Vec<String>, spec: &StackSpec, kind: MosKind) -> Result<Cell> {
    stack_cell_on(kit, name, ports, spec, kind, "B")
}

// A cell whose ring carries the body net `body`.
pub fn stack_cell_on(
    kit: &Kit,
    name: &str,
    ports: Vec<String>,
    spec: &StackSpec,
    kind: MosKind,
    body: &str,
) -> Result<Cell> {
    let stack = build_stack(kit, spec, &ports)?;
    let layout = enclose_stack(kit, &stack, kind, body)?;
    let mut cell = Cell {
        name: name.to_string(),
        ports,
        netlist: stack.netlist,
        layout,
    };
    cell.normalize();
    Ok(cell)
}

// A stack drawn for an island, without a ring of its own. Its body is the
// island's, so B is no port of the cell and stays in the netlist as B.
pub fn island_stack_cell(kit: &Kit, name: &str, ports: Vec<String>, spec: &StackSpec, kind: MosKind) -> Result<Cell> {
    let ports: Vec<String> = ports.into_iter().filter(|port| port != BODY).collect();
    let stack = build_stack(kit, spec, &ports)?;
    if stack.tracks.iter().any(|(net, _)| net == BODY) {
        bail!("cell {name} routes its body on a track, which only a ring of its own can take");
    }
    let mut cell = Cell {
        name: name.to_string(),
        ports,
        netlist: stack.netlist.clone(),
        layout: dress_stack(kit, &stack, kind),
    };
    cell.normalize();
    Ok(cell)
}

pub const BODY: &str = "B";
