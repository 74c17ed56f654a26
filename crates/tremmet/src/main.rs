//! tremmet command

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use tremmet::{blocks, write};

const USAGE: &str = "usage:
  tremmet build SPEC --out DIR           write every view of the spec's block under DIR
  tremmet merge --top CELL --out FILE GDS...  merge one-cell GDS files into one
  tremmet counts SPEC --out FILE          write the unit counts of each capacitor group";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("merge") => merge(&args[1..]),
        Some("counts") => counts(&args[1..]),
        Some("-h") | Some("--help") | Some("help") => {
            println!("{USAGE}");
            Ok(())
        }
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("tremmet: {message}");
            ExitCode::FAILURE
        }
    }
}

/// Splits `--flag value` options from positional arguments.
fn options(args: &[String], flags: &[&str]) -> Result<(Vec<(String, String)>, Vec<String>), String> {
    let mut named = Vec::new();
    let mut rest = Vec::new();
    let mut i = 0;
    while i < args.len() {
        let arg = &args[i];
        if flags.contains(&arg.as_str()) {
            let value = args
                .get(i + 1)
                .ok_or(format!("{arg} needs a value\n{USAGE}"))?;
            named.push((arg.clone(), value.clone()));
            i += 2;
        } else if arg.starts_with("--") {
            return Err(format!("unknown option {arg}\n{USAGE}"));
        } else {
            rest.push(arg.clone());
            i += 1;
        }
    }
    Ok((named, rest))
}

fn value<'a>(named: &'a [(String, String)], flag: &str) -> Result<&'a str, String> {
    named
        .iter()
        .find(|(k, _)| k == flag)
        .map(|(_, v)| v.as_str())
        .ok_or(format!("{flag} is required\n{USAGE}"))
}

/// Reads `SPEC --out PATH` of a subcommand; returns the spec, the output path and the command line.
fn spec_and_out(verb: &str, args: &[String]) -> Result<(tremmet::spec::Spec, PathBuf, String), String> {
    let (named, rest) = options(args, &["--out"])?;
    let out = PathBuf::from(value(&named, "--out")?);
    let [spec_path] = rest.as_slice() else {
        return Err(format!("{verb} takes one spec file\n{USAGE}"));
    };
    let spec = blocks::read_spec(Path::new(spec_path)).map_err(|e| e.to_string())?;
    let command = format!("tremmet {verb} {spec_path} --out {}", out.display());
    Ok((spec, out, command))
}

fn build(args: &[String]) -> Result<(), String> {
    // read and compile in memory
    let (spec, out, command) = spec_and_out("build", args)?;
    let views = blocks::views(&spec, &command)?;

    // write only once every view is made
    write::files::commit(&out, &views)?;
    println!("tremmet: wrote {} files under {}", views.len(), out.display());

    // remove cell views that earlier builds left
    let removed = write::files::remove_stale(&out, &views)?;
    let noun = if removed == 1 { "file" } else { "files" };
    println!("tremmet: removed {removed} stale {noun} under {}", out.display());
    Ok(())
}

fn merge(args: &[String]) -> Result<(), String> {
    let (named, inputs) = options(args, &["--top", "--out"])?;
    let top = value(&named, "--top")?;
    let out = PathBuf::from(value(&named, "--out")?);
    if inputs.is_empty() {
        return Err(format!("merge needs GDS files\n{USAGE}"));
    }
    let inputs: Vec<PathBuf> = inputs.iter().map(PathBuf::from).collect();
    let bytes = write::merge::merge(top, &inputs)?;
    write_one(&out, bytes)?;
    println!("tremmet: merged {top} into {}", out.display());
    Ok(())
}

fn counts(args: &[String]) -> Result<(), String> {
    let (spec, out, command) = spec_and_out("counts", args)?;
    write_one(&out, blocks::cdac_half::counts_text(&spec, &command).into_bytes())?;
    println!("tremmet: wrote the unit counts of {} into {}", spec.block, out.display());
    Ok(())
}

/// Writes one file through the staged writer.
fn write_one(out: &Path, bytes: Vec<u8>) -> Result<(), String> {
    let name = PathBuf::from(out.file_name().ok_or("--out names no file")?);
    write::files::commit(out.parent().unwrap_or(Path::new(".")), &[(name, bytes)])
}
