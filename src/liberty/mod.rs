// Liberty reader (nom) for the kit's headers and our own libraries

use anyhow::{Result, anyhow, bail};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{tag, take_until, take_while, take_while1},
    character::complete::{char, multispace1, satisfy},
    combinator::{opt, recognize, value},
    multi::{many0, separated_list0},
    sequence::{delimited, pair, preceded},
};

#[derive(Debug, Clone, PartialEq)]
pub enum Statement {
    Simple { name: String, value: String },
    Complex { name: String, args: Vec<String> },
    Group(Group),
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub body: Vec<Statement>,
}

impl Group {
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.body.iter().find_map(|statement| match statement {
            Statement::Simple { name: found, value } if found == name => Some(value.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.body.iter().find_map(|statement| match statement {
            Statement::Complex { name: found, args } if found == name => Some(args.as_slice()),
            _ => None,
        })
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.body.iter().filter_map(move |statement| match statement {
            Statement::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.body.iter().find_map(|statement| match statement {
            Statement::Group(group) if group.kind == kind && group.args.first().map(String::as_str) == Some(name) => {
                Some(group)
            }
            _ => None,
        })
    }
}

// whitespace, comments and backslash line continuations
fn blank(input: &str) -> IResult<&str, ()> {
    value(
        (),
        many0(alt((
            value((), multispace1),
            value((), (tag("/*"), take_until("*/"), tag("*/"))),
            value((), (tag("//"), take_while(|c| c != '\n'))),
            value((), pair(char('\\'), alt((tag("\r\n"), tag("\n"))))),
        ))),
    )
    .parse(input)
}

fn identifier(input: &str) -> IResult<&str, &str> {
    recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.'),
    ))
    .parse(input)
}

fn quoted(input: &str) -> IResult<&str, String> {
    let (rest, body) = delimited(char('"'), take_while(|c| c != '"'), char('"')).parse(input)?;
    // a backslash-newline inside a quoted table is only layout
    Ok((rest, body.replace("\\\r\n", " ").replace("\\\n", " ")))
}

fn bare(input: &str) -> IResult<&str, String> {
    let (rest, text) =
        take_while1(|c: char| !matches!(c, ';' | '\n' | '\r' | '{' | '}' | '"' | ',' | ')' | '(')).parse(input)?;
    Ok((rest, text.trim().to_string()))
}

fn argument(input: &str) -> IResult<&str, String> {
    delimited(blank, alt((quoted, bare)), blank).parse(input)
}

fn arguments(input: &str) -> IResult<&str, Vec<String>> {
    delimited(char('('), separated_list0(char(','), argument), preceded(blank, char(')'))).parse(input)
}

fn terminator(input: &str) -> IResult<&str, ()> {
    value((), opt(preceded(take_while(|c| c == ' ' || c == '\t'), char(';')))).parse(input)
}

fn statement(input: &str) -> IResult<&str, Statement> {
    let (input, name) = preceded(blank, identifier).parse(input)?;
    let (input, _) = blank(input)?;
    if let Ok((input, _)) = char::<&str, nom::error::Error<&str>>(':').parse(input) {
        let (input, text) = preceded(take_while(|c| c == ' ' || c == '\t'), alt((quoted, bare))).parse(input)?;
        let (input, _) = terminator(input)?;
        return Ok((input, Statement::Simple { name: name.to_string(), value: text }));
    }
    let (input, args) = arguments(input)?;
    let (after_blank, _) = blank(input)?;
    if let Ok((input, _)) = char::<&str, nom::error::Error<&str>>('{').parse(after_blank) {
        let (input, body) = many0(statement).parse(input)?;
        let (input, _) = preceded(blank, char('}')).parse(input)?;
        let (input, _) = terminator(input)?;
        return Ok((input, Statement::Group(Group { kind: name.to_string(), args, body })));
    }
    let (input, _) = terminator(input)?;
    Ok((input, Statement::Complex { name: name.to_string(), args }))
}

fn line_of(text: &str, rest: &str) -> usize {
    text[..text.len() - rest.len()].matches('\n').count() + 1
}

fn snippet(rest: &str) -> String {
    rest.trim_start().lines().next().unwrap_or("").chars().take(60).collect()
}

fn library_open(input: &str) -> IResult<&str, Vec<String>> {
    let (input, _) = preceded(blank, tag("library")).parse(input)?;
    let (input, args) = preceded(blank, arguments).parse(input)?;
    let (input, _) = preceded(blank, char('{')).parse(input)?;
    Ok((input, args))
}

/// Reads a library group. With `header_only`, reading stops at the first cell group.
pub fn read_library(text: &str, header_only: bool) -> Result<Group> {
    read(text, header_only).map(|(library, _)| library)
}

/// The library group's statements before its first cell group, and whether a cell group was
/// reached. Text cut short after the first cell group's name gives the whole header.
pub fn read_header(text: &str) -> Result<(Group, bool)> {
    read(text, true)
}

fn read(text: &str, header_only: bool) -> Result<(Group, bool)> {
    let (mut rest, args) = library_open(text).map_err(|_| anyhow!("line 1: no 'library (NAME) {{' group"))?;
    let mut library = Group { kind: "library".into(), args, body: Vec::new() };
    loop {
        let (after_blank, _) = blank(rest).map_err(|_| anyhow!("line {}: unreadable", line_of(text, rest)))?;
        if let Some(closed) = after_blank.strip_prefix('}') {
            let tail = blank(closed).map(|(tail, _)| tail).unwrap_or(closed);
            if !tail.is_empty() {
                bail!("line {}: text after the library group", line_of(text, tail));
            }
            return Ok((library, false));
        }
        if after_blank.is_empty() {
            bail!("library group is not closed");
        }
        if header_only {
            if let Ok((after, "cell")) = identifier(after_blank) {
                if after.trim_start().starts_with('(') {
                    return Ok((library, true));
                }
            }
        }
        match statement(after_blank) {
            Ok((next, parsed)) => {
                library.body.push(parsed);
                rest = next;
            }
            Err(_) => bail!("line {}: cannot read '{}'", line_of(text, after_blank), snippet(after_blank)),
        }
    }
}

/// Numbers of a Liberty list such as "5, 10, 20".
pub fn number_list(text: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|item| item.trim().parse::<f64>().map_err(|_| anyhow!("'{}' is not a number", item.trim())))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = r#"/* licence */
library (demo) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.7;
  lu_table_template (t) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, \
              20");
  }
  cell (A) {
    area : 1.5;
    pin (Y) { direction : output; function : "(A * B)"; }
  }
}
"#;

    #[test]
    fn reads_groups_and_attributes() {
        let library = read_library(SAMPLE, false).unwrap();
        assert_eq!(library.args, vec!["demo"]);
        assert_eq!(library.simple("time_unit"), Some("1ps"));
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), &["1", "ff"]);
        let template = library.group("lu_table_template", "t").unwrap();
        assert_eq!(number_list(&template.complex("index_1").unwrap()[0]).unwrap(), vec![5.0, 10.0, 20.0]);
        let cell = library.group("cell", "A").unwrap();
        assert_eq!(cell.group("pin", "Y").unwrap().simple("function"), Some("(A * B)"));
    }

    #[test]
    fn header_stops_at_first_cell() {
        let library = read_library(SAMPLE, true).unwrap();
        assert!(library.group("cell", "A").is_none());
        assert_eq!(library.simple("nom_voltage"), Some("0.7"));
    }

    #[test]
    fn garbled_statement_names_its_line() {
        let broken = SAMPLE.replace("nom_voltage : 0.7;", "nom_voltage = 0.7;");
        let error = read_library(&broken, true).unwrap_err().to_string();
        assert!(error.contains("line 5") && error.contains("nom_voltage"), "{error}");
        assert!(read_library("library (x) {\n time_unit : \"1ps\";\n", false).is_err());
    }
}
