// Cell sizes from the platform's cell LEF

use anyhow::{Result, anyhow, bail};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{take_till, take_while, take_while1},
    character::complete::{char, multispace1},
    combinator::{all_consuming, value},
    multi::many0,
    sequence::delimited,
};

/// A LEF word, or a quoted string (PROPERTY values), whose text no reader here needs.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Token<'a> {
    Word(&'a str),
    Quoted,
}

fn comment(input: &str) -> IResult<&str, ()> {
    value((), (char('#'), take_till(|c| c == '\n'))).parse(input)
}

fn token(input: &str) -> IResult<&str, Option<Token<'_>>> {
    alt((
        value(None, multispace1),
        value(None, comment),
        value(Some(Token::Quoted), delimited(char('"'), take_while(|c| c != '"'), char('"'))),
        take_while1(|c: char| !c.is_whitespace() && c != '"').map(|word| Some(Token::Word(word))),
    ))
    .parse(input)
}

/// LEF text as words and quoted strings; '#' starts a comment.
pub fn tokens(text: &str) -> Result<Vec<Token<'_>>> {
    let (_, all) = all_consuming(many0(token)).parse(text).map_err(|_| anyhow!("the LEF has an unclosed quote"))?;
    Ok(all.into_iter().flatten().collect())
}

/// Width and height of a MACRO in micrometres.
pub fn macro_size(text: &str, cell: &str) -> Result<(f64, f64)> {
    let all: Vec<&str> = tokens(text)?
        .into_iter()
        .map(|token| match token {
            Token::Word(word) => word,
            Token::Quoted => "\"\"",
        })
        .collect();
    let start = all
        .windows(2)
        .position(|pair| pair[0] == "MACRO" && pair[1] == cell)
        .ok_or_else(|| anyhow!("MACRO {cell} is not in the LEF"))?;
    let body = &all[start + 2..];
    let end = body.windows(2).position(|pair| pair[0] == "END" && pair[1] == cell).unwrap_or(body.len());
    let body = &body[..end];
    let at = body.iter().position(|word| *word == "SIZE").ok_or_else(|| anyhow!("MACRO {cell} has no SIZE"))?;
    match body.get(at + 1..at + 5) {
        Some([width, "BY", height, ";"]) => {
            let width: f64 = width.parse().map_err(|_| anyhow!("MACRO {cell}: SIZE width '{width}'"))?;
            let height: f64 = height.parse().map_err(|_| anyhow!("MACRO {cell}: SIZE height '{height}'"))?;
            Ok((width, height))
        }
        _ => bail!("MACRO {cell}: SIZE is not 'SIZE w BY h ;'"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str =
        "# cells\nMACRO A_1\n  SIZE 0.378 BY 0.27 ;\nEND A_1\nMACRO B_2\n  SIZE 1.026 BY 0.27 ;\nEND B_2\n";

    #[test]
    fn sizes() {
        assert_eq!(macro_size(LEF, "B_2").unwrap(), (1.026, 0.27));
        assert!(macro_size(LEF, "C_3").is_err());
        assert!(macro_size(&LEF.replace("0.378 BY", "0.378 X"), "A_1").is_err());
    }
}
