// What ngspice prints: "name = value" lines and the signs of a failed run

use anyhow::{Result, bail};
use nom::{
    IResult, Parser,
    bytes::complete::{take_while, take_while1},
    character::complete::{char, satisfy, space0},
    combinator::recognize,
    number::complete::double,
    sequence::pair,
};

fn name(input: &str) -> IResult<&str, &str> {
    recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
    ))
    .parse(input)
}

// "dr   =  3.823477e-11 targ=  6.07e-11 trig=  2.25e-11" gives ("dr", 3.823477e-11)
fn value_line(input: &str) -> IResult<&str, (&str, f64)> {
    let (rest, (_, key, _, _, _, value)) = (space0, name, space0, char('='), space0, double).parse(input)?;
    if !(rest.is_empty() || rest.starts_with(char::is_whitespace)) {
        return Err(nom::Err::Error(nom::error::Error::new(rest, nom::error::ErrorKind::Space)));
    }
    Ok((rest, (key, value)))
}

/// Every "name = value" line; a name printed twice or a value that is not finite is an error.
pub fn read_values(text: &str) -> Result<super::Measurements> {
    let mut values = super::Measurements::new();
    for line in text.lines() {
        if let Ok((_, (key, value))) = value_line(line) {
            let key = key.to_ascii_lowercase();
            if !value.is_finite() {
                bail!("{key} = {value} is not a finite number");
            }
            if values.insert(key.clone(), value).is_some() {
                bail!("{key} is printed twice");
            }
        }
    }
    Ok(values)
}

/// The cache's own "name = value" lines, whose names may hold any character but blanks.
pub fn read_cache(text: &str) -> Result<super::Measurements> {
    let mut values = super::Measurements::new();
    for (number, line) in text.lines().enumerate() {
        let parsed: IResult<&str, (&str, &str, char, &str, f64)> =
            (take_while1(|c: char| !c.is_whitespace()), space0, char('='), space0, double).parse(line);
        match parsed {
            Ok(("", (key, _, _, _, value))) if value.is_finite() => {
                if values.insert(key.to_string(), value).is_some() {
                    bail!("line {}: {key} appears twice", number + 1);
                }
            }
            _ => bail!("line {}: '{line}' is not 'name = value'", number + 1),
        }
    }
    Ok(values)
}

fn number_after(line: &str, key: &str) -> Option<f64> {
    let start = line.find(key)? + key.len();
    line[start..].split_whitespace().next()?.parse().ok()
}

/// Parameters of the kit's BSIM-CMG model cards that the OSDI model does not take; ngspice warns
/// "Model issue" and ignores them on every load.
pub const IGNORED_MODEL_PARAMETERS: [&str; 4] = ["version", "coremod", "capmod", "nseg"];

/// The warnings of a gmin stepping that failed, after which ngspice tries source stepping.
const GMIN_FALLBACK: [&str; 2] = ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"];

/// Whether a warning is one of the few that every run of ours prints, and that change nothing:
/// - "Model issue on line N", for a model card with the parameters above;
/// - "NAME is a scalar - interpolation is not possible", where `linearize` before writing a
///   rawfile passes over the measure results.
fn expected_warning(line: &str) -> bool {
    let Some(rest) = line.strip_prefix("Warning:") else { return false };
    let rest = rest.trim();
    rest.starts_with("Model issue on line ") || rest.ends_with(" is a scalar - interpolation is not possible")
}

/// Lines that mean a run cannot be trusted: errors, failed measures, a stopped transient, a
/// code model's message, a warning not on the expected list, and a model parameter ignored that
/// is not on its list.
pub fn failures(stdout: &str, stderr: &str) -> Vec<String> {
    let mut found = Vec::new();
    // a failed gmin stepping is ngspice falling back to source stepping; it passes only where a
    // source stepping completes after it
    let mut fallback: Vec<String> = Vec::new();
    for line in stdout.lines().chain(stderr.lines()) {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();
        if GMIN_FALLBACK.contains(&trimmed) {
            fallback.push(trimmed.to_string());
        } else if trimmed == "Note: Source stepping completed" {
            fallback.clear();
        } else if lower.starts_with("warning") && !expected_warning(trimmed) {
            found.push(format!("unexpected warning: {trimmed}"));
        }
        if let Some(parameter) =
            trimmed.strip_prefix("unrecognized parameter (").and_then(|rest| rest.strip_suffix(") - ignored"))
        {
            if !IGNORED_MODEL_PARAMETERS.contains(&parameter) {
                found.push(format!("the model card's parameter {parameter} is ignored"));
            }
        }
        if let (Some(from), Some(to)) = (number_after(trimmed, " from="), number_after(trimmed, " to=")) {
            if to < from {
                let measure = trimmed.split_whitespace().next().unwrap_or("?");
                found.push(format!("measure {measure} ends before it starts (the run stopped early)"));
            }
        }
        if trimmed.starts_with("meas") && trimmed.ends_with("failed!") {
            let measure = trimmed.split_whitespace().nth(2).unwrap_or("?");
            found.push(format!("measure {measure} failed"));
        } else if lower.starts_with("error")
            // an XSPICE code model's complaint, such as table2d's "x value .. exceeds table
            // limits" (outside its table it holds the edge value) or "Not enough data in file"
            || lower.contains("exceeds table limits")
            || (lower.starts_with("instance:") && lower.contains("message:"))
            || lower.contains("timestep too small")
            || lower.contains("simulation(s) aborted")
            || lower.contains("no such vector")
            || lower.starts_with("fatal")
        {
            found.push(trimmed.to_string());
        }
    }
    found.extend(
        fallback
            .into_iter()
            .map(|line| format!("unexpected warning: {line}, with no source stepping completed after it")),
    );
    found
}

/// What `rusage time` in a control block prints once the analyses are done.
pub const ANALYSIS_TIME: &str = "Total analysis time (seconds) =";

/// ngspice's own count of its analysis time, in seconds, from the single line that `rusage time`
/// prints. In ngspice 45 it is the user processor time spent in the analyses.
pub fn analysis_seconds(text: &str) -> Result<f64> {
    let mut lines = text.lines().filter_map(|line| line.trim().strip_prefix(ANALYSIS_TIME));
    let Some(value) = lines.next() else { bail!("ngspice printed no '{ANALYSIS_TIME}' line") };
    if lines.next().is_some() {
        bail!("ngspice printed '{ANALYSIS_TIME}' twice");
    }
    match value.trim().parse::<f64>() {
        Ok(seconds) if seconds.is_finite() && seconds >= 0.0 => Ok(seconds),
        _ => bail!("'{ANALYSIS_TIME}{value}' gives no time in seconds"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_measure_and_print_lines() {
        let text = "Node   Voltage\nvdd     0.7\ndr                  =  3.823477e-11 targ=  6.07e-11 trig=  2.25e-11\n\
                    x = 3.000000e+00\n  .model nmos_rvt bsimcmg_va type=1 version=107\nReference value :  1.48800e-09\n";
        let values = read_values(text).unwrap();
        assert_eq!(values.len(), 2);
        assert_eq!(values["dr"], 3.823477e-11);
        assert_eq!(values["x"], 3.0);
    }

    #[test]
    fn twice_printed_or_nan_fails() {
        assert!(read_values("a = 1\na = 2\n").is_err());
        assert!(read_values("a = nan\n").is_err());
    }

    #[test]
    fn cache_lines() {
        let values = read_cache("s3:v(xdut.x_pm%a.1) = 7e-1\np0_d = 1e-11\n").unwrap();
        assert_eq!(values["s3:v(xdut.x_pm%a.1)"], 0.7);
        assert!(read_cache("p0_d = 1e-11 extra\n").is_err());
        assert!(read_cache("p0_d 1e-11\n").is_err());
    }

    #[test]
    fn failed_measure_is_named() {
        let stdout = " meas tran bad trig v(a) val=0.2 rise=1 targ v(a) val=1.5 rise=1 failed!\n";
        let stderr = "Error: measure  bad  trig(TARG) : out of interval\n";
        let found = failures(stdout, stderr);
        assert_eq!(found.len(), 2);
        assert_eq!(found[0], "measure bad failed");
        assert!(failures("good = 1\n", "").is_empty());
        let early = "a2                  =  0.000000e+00 from=  2.900000e-09 to=  2.022000e-09\n";
        assert_eq!(failures(early, "").len(), 1);
        assert!(failures("a2 = 1e-10 from=  2.9e-09 to=  3.0e-09\n", "").is_empty());
    }

    #[test]
    fn a_failed_gmin_stepping_passes_only_where_source_stepping_completes_after_it() {
        let rescued = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n\
                       Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n\
                       Note: Starting source stepping\nNote: Source stepping completed\n";
        assert_eq!(failures("", rescued), Vec::<String>::new());
        assert_eq!(failures("", &format!("{rescued}{rescued}")), Vec::<String>::new());
        // the second fallback is not rescued
        let found = failures("", &format!("{rescued}Warning: Dynamic gmin stepping failed\n"));
        assert!(found.len() == 1 && found[0].contains("no source stepping completed"), "{found:?}");
        let failed = rescued.replace("Note: Source stepping completed", "Warning: source stepping failed");
        let found = failures("", &failed);
        assert!(found.iter().any(|line| line.contains("source stepping failed")), "{found:?}");
        assert!(found.iter().filter(|line| line.contains("no source stepping completed")).count() == 2, "{found:?}");
    }

    #[test]
    fn only_the_listed_warnings_pass() {
        let card = "Warning: Model issue on line 99 :\n  .model nmos_rvt bsimcmg_va type=1 version=107 ...\n\
                    unrecognized parameter (version) - ignored\nunrecognized parameter (nseg) - ignored\n\
                    Warning: low_out1 is a scalar - interpolation is not possible\nNote: Starting dynamic gmin stepping\n\
                    Reducing trtol to 1 for xspice 'A' devices\n";
        assert_eq!(failures("", card), Vec::<String>::new());
        for (line, needle) in [
            ("Warning : voltage source vclk has non-increasing PWL time points.", "unexpected warning"),
            ("Warning: singular matrix:  check node x", "unexpected warning"),
            ("WARNING: too many iterations", "unexpected warning"),
            ("unrecognized parameter (tnom) - ignored", "parameter tnom is ignored"),
            ("Instance: adrv   Message: y value 1.06 exceeds table limits,", "exceeds table limits"),
            ("Instance: adrv   Message: Not enough data in file t.tbl", "Not enough data"),
        ] {
            let found = failures("", &format!("{card}{line}\n"));
            assert!(found.len() == 1 && found[0].contains(needle), "{line}: {found:?}");
        }
    }

    #[test]
    fn analysis_time_of_one_line() {
        let log = "high_sink4          =  3.262885e-10\n\nTotal analysis time (seconds) = 0.294555\n\n\
                   Total elapsed time (seconds) = 0.308 \n";
        assert_eq!(analysis_seconds(log).unwrap(), 0.294555);
        assert_eq!(analysis_seconds("Total analysis time (seconds) = 0\n").unwrap(), 0.0);
        for (log, needle) in [
            ("Total elapsed time (seconds) = 0.308\n", "no 'Total analysis time"),
            ("Total analysis time (seconds) = 0.29\nTotal analysis time (seconds) = 0.30\n", "twice"),
            ("Total analysis time (seconds) = \n", "no time"),
            ("Total analysis time (seconds) = 0.2x\n", "no time"),
            ("Total analysis time (seconds) = -0.01\n", "no time"),
            ("Total analysis time (seconds) = nan\n", "no time"),
            ("Total analysis time (seconds) 0.29\n", "no 'Total analysis time"),
        ] {
            let error = analysis_seconds(log).unwrap_err().to_string();
            assert!(error.contains(needle), "{log}: {error}");
        }
    }
}
