// ASCII rawfiles written by ngspice ("set filetype=ascii", "write")

use anyhow::{Result, anyhow, bail};
use nom::{
    IResult, Parser,
    bytes::complete::{tag, take_till, take_while1},
    character::complete::{digit1, line_ending, multispace0, not_line_ending, space0, space1},
    multi::{count, many0},
    number::complete::double,
    sequence::{preceded, terminated},
};

#[derive(Debug, Clone, PartialEq)]
pub struct Variable {
    pub name: String,
    pub kind: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Raw {
    pub variables: Vec<Variable>,
    /// one row a point, one column a variable
    pub points: Vec<Vec<f64>>,
}

fn header_line(input: &str) -> IResult<&str, (&str, &str)> {
    let (input, key) = take_till(|c| c == ':' || c == '\n').parse(input)?;
    let (input, _) = tag(":").parse(input)?;
    let (input, value) = terminated(not_line_ending, line_ending).parse(input)?;
    Ok((input, (key, value.trim())))
}

fn variable(input: &str) -> IResult<&str, Variable> {
    let (input, (_, _, _, name, _, kind, _, _)) = (
        space0,
        digit1,
        space1,
        take_while1(|c: char| !c.is_whitespace()),
        space1,
        take_while1(|c: char| !c.is_whitespace()),
        not_line_ending,
        line_ending,
    )
        .parse(input)?;
    Ok((input, Variable { name: name.to_string(), kind: kind.to_string() }))
}

fn values_line(input: &str) -> IResult<&str, (&str, &str)> {
    (tag("Values:"), line_ending).parse(input)
}

fn point(width: usize) -> impl Fn(&str) -> IResult<&str, Vec<f64>> {
    move |input| {
        let (input, _) = preceded(multispace0, digit1).parse(input)?;
        count(preceded(multispace0, double), width).parse(input)
    }
}

pub fn read_raw(text: &str) -> Result<Raw> {
    let (mut rest, headers) = many0(header_line).parse(text).map_err(|_| anyhow!("rawfile header is unreadable"))?;
    let find = |key: &str| headers.iter().find(|(name, _)| *name == key).map(|(_, value)| *value);
    if find("Flags").is_some_and(|flags| flags.contains("complex")) {
        bail!("rawfile holds complex data; only real data is read");
    }
    let width: usize = find("No. Variables")
        .and_then(|value| value.parse().ok())
        .ok_or_else(|| anyhow!("rawfile has no 'No. Variables'"))?;
    let length: usize = find("No. Points")
        .and_then(|value| value.parse().ok())
        .ok_or_else(|| anyhow!("rawfile has no 'No. Points'"))?;
    if find("Variables").is_none() {
        bail!("rawfile is not in ASCII form (no 'Variables:' line)");
    }
    let (after, variables) =
        count(variable, width).parse(rest).map_err(|_| anyhow!("rawfile variable list is unreadable"))?;
    rest = after;
    let (after, _) = values_line(rest).map_err(|_| anyhow!("rawfile has no 'Values:' line"))?;
    let (after, points) =
        count(point(width), length).parse(after).map_err(|_| anyhow!("rawfile values are cut short or garbled"))?;
    if !after.trim().is_empty() {
        bail!("rawfile has text after its {length} points");
    }
    Ok(Raw { variables, points })
}

impl Raw {
    /// Node voltages at the point whose first column (time) equals `time` within `tolerance`.
    pub fn voltages_at(&self, time: f64, tolerance: f64) -> Result<Vec<(String, f64)>> {
        let row = self
            .points
            .iter()
            .find(|row| (row[0] - time).abs() <= tolerance)
            .ok_or_else(|| anyhow!("rawfile has no point at {time:e} s"))?;
        Ok(self
            .variables
            .iter()
            .zip(row)
            .filter(|(variable, _)| variable.kind == "voltage" && !variable.name.contains('#'))
            .map(|(variable, value)| (variable.name.clone(), *value))
            .collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "Title: t\nDate: d\nPlotname: Transient Analysis (linearized)\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(n.x1.nm0#di)\tvoltage\nValues:\n 0\t0.0\n\t0.7\n\t0.1\n 1\t5e-10\n\t0.35\n\t0.2\n";

    #[test]
    fn reads_points() {
        let raw = read_raw(SAMPLE).unwrap();
        assert_eq!(raw.points.len(), 2);
        assert_eq!(raw.voltages_at(5e-10, 1e-15).unwrap(), vec![("v(a)".to_string(), 0.35)]);
        assert!(raw.voltages_at(2e-10, 1e-15).is_err());
    }

    #[test]
    fn cut_or_garbled_fails() {
        assert!(read_raw(&SAMPLE.replace("\t0.2\n", "")).is_err());
        assert!(read_raw(&SAMPLE.replace("\t0.35\n", "\tx\n")).is_err());
        assert!(read_raw(&SAMPLE.replace("No. Points: 2", "No. Points: two")).is_err());
    }
}
