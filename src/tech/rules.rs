// Reader for OpenRCX extraction rules (rcx_patterns.rules)

use anyhow::{Result, anyhow, bail};
use nom::{
    IResult, Parser,
    bytes::complete::tag,
    character::complete::{space0, space1, u32 as decimal},
    combinator::all_consuming,
    multi::separated_list1,
    number::complete::double,
    sequence::preceded,
};
use std::collections::BTreeMap;

/// One row of a DIST table, in the file's units (um and pF/um).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Row {
    pub spacing: f64,
    pub coupling: f64,
    pub fringe: f64,
    pub resistance: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub width: f64,
    pub rows: Vec<Row>,
    /// line of the "DIST count" header
    pub line: usize,
}

/// Tables by metal level and context, such as (5, "OVER 4 UNDER 6").
#[derive(Debug, Default)]
pub struct Rules {
    pub tables: BTreeMap<(u32, String), Vec<Table>>,
}

fn metal(input: &str) -> IResult<&str, (u32, String)> {
    let (rest, (_, level, _, context)) =
        all_consuming((tag("Metal"), preceded(space1, decimal), space1, nom::combinator::rest)).parse(input)?;
    Ok((rest, (level, context.split_whitespace().collect::<Vec<_>>().join(" "))))
}

fn dist(input: &str) -> IResult<&str, (u32, f64)> {
    all_consuming((
        tag("DIST count"),
        preceded(space1, decimal),
        preceded((space1, tag("width"), space1), double),
        space0,
    ))
    .map(|(_, count, width, _)| (count, width))
    .parse(input)
}

fn row(input: &str) -> IResult<&str, Vec<f64>> {
    all_consuming(separated_list1(space1, double)).parse(input)
}

// The context with section headers ("OVER", "OVERUNDER") dropped: those carry no rows.
fn has_level(context: &str) -> bool {
    context.split_whitespace().any(|word| word.chars().all(|c| c.is_ascii_digit()))
}

impl Rules {
    pub fn read(text: &str) -> Result<Rules> {
        let mut rules = Rules::default();
        let lines: Vec<(usize, &str)> = text
            .lines()
            .enumerate()
            .map(|(index, line)| (index + 1, line.trim()))
            .filter(|(_, line)| !line.is_empty())
            .collect();
        if lines.first().map(|(_, line)| *line) != Some("Extraction Rules for OpenRCX") {
            bail!("not an OpenRCX rules file: the first line is not 'Extraction Rules for OpenRCX'");
        }
        let mut at = 1;
        let mut current: Option<(u32, String)> = None;
        while at < lines.len() {
            let (line, text) = lines[at];
            at += 1;
            if let Ok((_, key)) = metal(text) {
                current = if has_level(&key.1) {
                    rules.tables.entry(key.clone()).or_default();
                    Some(key)
                } else {
                    None
                };
                continue;
            }
            if let Ok((_, (count, width))) = dist(text) {
                let key =
                    current.clone().ok_or_else(|| anyhow!("rules line {line}: DIST table outside a Metal block"))?;
                let mut rows = Vec::new();
                loop {
                    let (row_line, row_text) =
                        *lines.get(at).ok_or_else(|| anyhow!("rules line {line}: DIST table has no END DIST"))?;
                    at += 1;
                    if row_text == "END DIST" {
                        break;
                    }
                    let (_, values) =
                        row(row_text).map_err(|_| anyhow!("rules line {row_line}: cannot read row '{row_text}'"))?;
                    let [spacing, coupling, fringe, resistance] = values[..] else {
                        bail!("rules line {row_line}: a row has four numbers, found {}", values.len());
                    };
                    rows.push(Row { spacing, coupling, fringe, resistance });
                }
                if rows.len() != count as usize {
                    bail!("rules line {line}: DIST count {count} but {} rows", rows.len());
                }
                rules.tables.entry(key).or_default().push(Table { width, rows, line });
                continue;
            }
            // header lines carry nothing that we use, and are checked for shape only
            let known = ["DIAGMODEL", "LayerCount", "DensityRate", "DensityModel", "END DensityModel", "WIDTH Table"];
            if !known.iter().any(|start| text.starts_with(start)) {
                bail!("rules line {line}: cannot read '{text}'");
            }
        }
        if rules.tables.is_empty() {
            bail!("the rules file holds no DIST table");
        }
        Ok(rules)
    }

    /// The table of `context` on metal `level` whose width is `width` (um).
    pub fn table(&self, level: u32, context: &str, width: f64) -> Result<&Table> {
        let tables = self
            .tables
            .get(&(level, context.to_string()))
            .ok_or_else(|| anyhow!("the rules have no table 'Metal {level} {context}'"))?;
        tables.iter().find(|table| (table.width - width).abs() < 1e-9).ok_or_else(|| {
            let widths: Vec<String> = tables.iter().map(|table| table.width.to_string()).collect();
            anyhow!("'Metal {level} {context}' has no table at width {width} um (widths: {})", widths.join(", "))
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "Extraction Rules for OpenRCX\n\nDIAGMODEL ON\n\nLayerCount 10\nDensityRate 1  0\n\n\
        DensityModel 0\n\nMetal 5 OVERUNDER\nWIDTH Table 1 entries:  0.024\n\nMetal 5 OVER 4 UNDER 6\n\
        DIST count 2 width 0.024\n0.024 9.5e-05 3.6e-05 0.0095\n0.048 4.4e-05 4.8e-05 0.0095\nEND DIST\n\n\
        Metal 9 UNDER 10\n\nMetal 5 OVER 3 UNDER 10\nDIST count 0 width 0.024\nEND DIST\nEND DensityModel 0\n";

    #[test]
    fn tables_by_context_and_width() {
        let rules = Rules::read(TEXT).unwrap();
        let table = rules.table(5, "OVER 4 UNDER 6", 0.024).unwrap();
        assert_eq!(table.rows.len(), 2);
        assert_eq!(table.rows[1], Row { spacing: 0.048, coupling: 4.4e-5, fringe: 4.8e-5, resistance: 0.0095 });
        assert_eq!(table.line, 14);
        assert!(rules.table(5, "OVER 3 UNDER 10", 0.024).unwrap().rows.is_empty());
        assert!(rules.table(5, "OVER 4 UNDER 6", 0.032).unwrap_err().to_string().contains("0.024"));
        assert!(rules.table(6, "OVER 5 UNDER 7", 0.032).is_err());
    }

    #[test]
    fn garbled_tables_fail() {
        for (from, to, needle) in [
            ("0.048 4.4e-05 4.8e-05 0.0095", "0.048 4.4e-05 4.8e-05", "four numbers"),
            ("0.048 4.4e-05 4.8e-05 0.0095", "0.048 4.4e-O5 4.8e-05 0.0095", "line 16"),
            ("DIST count 2", "DIST count 3", "count 3"),
            ("END DIST\n\nMetal 9", "\nMetal 9", "line 18"),
            ("LayerCount 10", "Layers 10", "cannot read 'Layers 10'"),
            ("Extraction Rules", "Rules", "not an OpenRCX"),
        ] {
            let text = TEXT.replacen(from, to, 1);
            let error = Rules::read(&text).unwrap_err().to_string();
            assert!(error.contains(needle), "{to}: {error}");
        }
    }
}
