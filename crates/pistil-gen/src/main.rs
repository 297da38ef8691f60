use pistil::grid;
use pistil::kit::Kit;
use pistil::{Error, Result};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str =
    "usage: pistil-gen build --kit KIT --out DIR [--kits DIR], pistil-gen fit --kit KIT [--check] or pistil-gen size --kit KIT [--out DIR]";

fn run(args: &[String]) -> Result<()> {
    let Some(command) = args.first() else {
        return Err(Error::new(USAGE));
    };
    if command == "fit" {
        return fit(&args[1..]);
    }
    let mut kit_name = None;
    let mut out = None;
    let mut kits = PathBuf::from("kits");
    let mut rest = args[1..].iter();
    while let Some(flag) = rest.next() {
        let value = rest
            .next()
            .ok_or_else(|| Error::new(format!("{flag} needs a value; {USAGE}")))?;
        match flag.as_str() {
            "--kit" => kit_name = Some(value.clone()),
            "--out" => out = Some(PathBuf::from(value)),
            "--kits" => kits = PathBuf::from(value),
            _ => return Err(Error::new(format!("unknown option {flag}; {USAGE}"))),
        }
    }
    match command.as_str() {
        "build" => {
            let kit_name = kit_name.ok_or_else(|| Error::new(format!("build needs --kit; {USAGE}")))?;
            let out = out.ok_or_else(|| Error::new(format!("build needs --out; {USAGE}")))?;
            let kit = Kit::load(&kits, &kit_name)?;
            let mut cells = grid::elaborate(&kit)?;
            let fitted = pistil::fitted::Fitted::load(&kits, &kit_name)?;
            let limits = pistil::sizing::Limits::load(&kits, &kit_name)?;
            let sizing = pistil::sizing::size(&kit, &fitted, &limits)?;
            cells.extend(pistil::blocks::elaborate(&kit, &sizing)?);
            grid::write(&kit, &cells, &out)?;
            println!(
                "pistil-gen: {} cells for {} in {}",
                cells.len(),
                kit.name,
                out.display()
            );
            Ok(())
        }
        "size" => {
            let kit_name = kit_name.ok_or_else(|| Error::new(format!("size needs --kit; {SIZE_USAGE}")))?;
            size(&kits, &kit_name, out.as_deref())
        }
        _ => Err(Error::new(format!("unknown command {command}; {USAGE}"))),
    }
}

const FIT_USAGE: &str = "usage: pistil-gen fit --kit KIT [--kits DIR] [--data DIR] [--check]";

fn fit(args: &[String]) -> Result<()> {
    let mut kit_name = None;
    let mut kits = PathBuf::from("kits");
    let mut data = PathBuf::from("tests/cases/fit");
    let mut check = false;
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        if flag == "--check" {
            check = true;
            continue;
        }
        let value = rest
            .next()
            .ok_or_else(|| Error::new(format!("{flag} needs a value; {FIT_USAGE}")))?;
        match flag.as_str() {
            "--kit" => kit_name = Some(value.clone()),
            "--kits" => kits = PathBuf::from(value),
            "--data" => data = PathBuf::from(value),
            _ => return Err(Error::new(format!("unknown option {flag}; {FIT_USAGE}"))),
        }
    }
    let kit_name = kit_name.ok_or_else(|| Error::new(format!("fit needs --kit; {FIT_USAGE}")))?;
    if check {
        let paths = pistil::fit::check(&kits, &data, &kit_name)?;
        println!(
            "pistil-gen: {} matches the regressions on {}",
            paths.fitted.display(),
            paths.sources()
        );
        return Ok(());
    }
    // The limits sit beside the kits folder, as the sizing reads them.
    let signoff = kits.parent().unwrap_or(Path::new("")).join("signoff");
    let report = pistil::fit::fit(&kits, &data, &signoff, Path::new("build/fit"), &kit_name)?;
    println!(
        "pistil-gen: wrote {} from {} in {:.0} s",
        report.paths.fitted.display(),
        report.paths.sources(),
        report.seconds
    );
    for (kind, device) in [("nmos", &report.fitted.nmos), ("pmos", &report.fitted.pmos)] {
        println!("{kind}: Cox {:.4} fF/um2", device.cox_ff_um2);
        for stack in &device.stack_mismatch {
            println!(
                "{kind}: W = {} um L = {} x {} um, {} pairs: sigma VT {:.3} mV against {:.3} mV, sigma beta {:.3} % against {:.3} %",
                stack.width_um,
                stack.series,
                stack.length_um,
                stack.samples,
                stack.sigma_vt_mv,
                stack.predicted_vt_mv,
                stack.sigma_beta_pct,
                stack.predicted_beta_pct
            );
        }
    }
    Ok(())
}

const SIZE_USAGE: &str = "usage: pistil-gen size --kit KIT [--kits DIR] [--out DIR]";

fn size(kits: &Path, kit_name: &str, out: Option<&Path>) -> Result<()> {
    let kit = Kit::load(kits, kit_name)?;
    let fitted = pistil::fitted::Fitted::load(kits, kit_name)?;
    let limits = pistil::sizing::Limits::load(kits, kit_name)?;
    let sizing = pistil::sizing::size(&kit, &fitted, &limits)?;
    let fitted_path = kits.join(kit_name).join("fitted.toml");
    let written = match out {
        Some(out) => Some(sizing.write(&kit, &fitted_path, out)?),
        None => None,
    };
    print!("{}", sizing.report(&fitted_path));
    print!("{}", sizing.area_report(&kit)?);
    if let (Some(out), Some(count)) = (out, written) {
        println!(
            "pistil-gen: sizing.toml and {count} subcircuits for {} in {}",
            kit.name,
            out.display()
        );
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("pistil-gen: error: {error}");
            ExitCode::FAILURE
        }
    }
}
