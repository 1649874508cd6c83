// Reader for the SPICE subset of cell netlists and generated nets

use anyhow::{Context, Result, anyhow, bail};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{tag_no_case, take_while, take_while1},
    character::complete::{char, line_ending, not_line_ending, space0, space1},
    combinator::{all_consuming, eof, opt},
    multi::separated_list0,
    number::complete::double,
    sequence::{preceded, terminated},
};
use std::collections::HashMap;

/// One logical line (continuations joined), split into tokens, with its first line number.
#[derive(Debug, Clone, PartialEq)]
pub struct Card {
    pub line: usize,
    pub tokens: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub cards: Vec<Card>,
}

#[derive(Debug, Default)]
pub struct Netlist {
    pub subckts: HashMap<String, Subckt>,
    pub top: Vec<Card>,
}

fn physical_line(input: &str) -> IResult<&str, &str> {
    terminated(not_line_ending, alt((line_ending, eof))).parse(input)
}

fn continuation(input: &str) -> IResult<&str, &str> {
    preceded(char('+'), physical_line).parse(input)
}

// Text after '$' or ';' is an inline comment in ngspice.
fn strip_inline_comment(text: &str) -> &str {
    let cut = text.find(['$', ';']).unwrap_or(text.len());
    &text[..cut]
}

fn tokens(input: &str) -> IResult<&str, Vec<&str>> {
    preceded(space0, terminated(separated_list0(space1, take_while1(|c: char| !c.is_whitespace())), space0))
        .parse(input)
}

/// Splits SPICE text into logical lines; comment and blank lines are dropped.
pub fn read_cards(text: &str) -> Result<Vec<Card>> {
    let mut cards = Vec::new();
    let mut rest = text;
    let mut line = 1usize;
    while !rest.is_empty() {
        let (after, first) = physical_line(rest).map_err(|_| anyhow!("line {line}: unreadable"))?;
        let start = line;
        line += 1;
        let mut joined = strip_inline_comment(first).to_string();
        rest = after;
        while let Ok((after, more)) = continuation(rest) {
            joined.push(' ');
            joined.push_str(strip_inline_comment(more));
            rest = after;
            line += 1;
        }
        let trimmed = joined.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        let (_, words) =
            all_consuming(tokens).parse(trimmed).map_err(|_| anyhow!("line {start}: cannot split '{trimmed}'"))?;
        cards.push(Card { line: start, tokens: words.into_iter().map(str::to_string).collect() });
    }
    Ok(cards)
}

/// Groups cards into subcircuits; cards outside any subcircuit stay in `top`.
pub fn read_netlist(text: &str) -> Result<Netlist> {
    let mut netlist = Netlist::default();
    let mut open: Option<Subckt> = None;
    for card in read_cards(text)? {
        let keyword = card.tokens[0].to_ascii_lowercase();
        match keyword.as_str() {
            ".subckt" => {
                if let Some(outer) = &open {
                    bail!("line {}: .subckt inside {}", card.line, outer.name);
                }
                let name = card.tokens.get(1).ok_or_else(|| anyhow!("line {}: .subckt without a name", card.line))?;
                open = Some(Subckt { name: name.clone(), ports: card.tokens[2..].to_vec(), cards: Vec::new() });
            }
            ".ends" => {
                let done = open.take().ok_or_else(|| anyhow!("line {}: .ends outside a subcircuit", card.line))?;
                if netlist.subckts.contains_key(&done.name) {
                    bail!("line {}: subcircuit {} defined twice", card.line, done.name);
                }
                netlist.subckts.insert(done.name.clone(), done);
            }
            _ => match &mut open {
                Some(subckt) => subckt.cards.push(card),
                None => netlist.top.push(card),
            },
        }
    }
    if let Some(unclosed) = open {
        bail!("subcircuit {} has no .ends", unclosed.name);
    }
    Ok(netlist)
}

fn scale_suffix(input: &str) -> IResult<&str, f64> {
    let (rest, scale) = opt(alt((
        tag_no_case("meg").map(|_| 1e6),
        tag_no_case("mil").map(|_| 25.4e-6),
        tag_no_case("t").map(|_| 1e12),
        tag_no_case("g").map(|_| 1e9),
        tag_no_case("k").map(|_| 1e3),
        tag_no_case("m").map(|_| 1e-3),
        tag_no_case("u").map(|_| 1e-6),
        tag_no_case("n").map(|_| 1e-9),
        tag_no_case("p").map(|_| 1e-12),
        tag_no_case("f").map(|_| 1e-15),
        tag_no_case("a").map(|_| 1e-18),
    )))
    .parse(input)?;
    // trailing unit letters (ohm, F, s) carry no scale
    let (rest, _) = take_while(|c: char| c.is_ascii_alphabetic()).parse(rest)?;
    Ok((rest, scale.unwrap_or(1.0)))
}

/// A SPICE number with an optional scale suffix, such as 0.0052662f or 1e-05.
/// A two-terminal element card as its name, its two nodes and its value. A card of another
/// length, a name that `names` already holds (case-insensitive) or a value that is no number
/// fails with its line.
pub fn element<'a>(card: &'a Card, names: &mut HashMap<String, usize>) -> Result<(&'a str, &'a str, &'a str, f64)> {
    let line = card.line;
    let [name, a, b, value] = card.tokens.as_slice() else {
        bail!("line {line}: an element has a name, two nodes and a value, found '{}'", card.tokens.join(" "));
    };
    if let Some(first) = names.insert(name.to_ascii_lowercase(), line) {
        bail!("line {line}: element {name} is also on line {first}");
    }
    let value = spice_number(value).map_err(|error| anyhow!("line {line}: element {name}: {error}"))?;
    Ok((name, a, b, value))
}

pub fn spice_number(text: &str) -> Result<f64> {
    let parsed: IResult<&str, (f64, f64)> = all_consuming((double, scale_suffix)).parse(text);
    match parsed {
        Ok((_, (value, scale))) if value.is_finite() => Ok(value * scale),
        _ => Err(anyhow!("'{text}' is not a SPICE number")),
    }
}

/// The subcircuit `name` and every subcircuit it instantiates, directly or further down.
pub fn closure<'a>(netlist: &'a Netlist, name: &str) -> Result<Vec<&'a Subckt>> {
    let mut order: Vec<&Subckt> = Vec::new();
    let mut stack = vec![name.to_string()];
    let mut seen = std::collections::HashSet::new();
    while let Some(next) = stack.pop() {
        if !seen.insert(next.clone()) {
            continue;
        }
        let subckt = netlist.subckts.get(&next).with_context(|| format!("subcircuit {next} not found"))?;
        for card in &subckt.cards {
            if card.tokens[0].starts_with(['x', 'X']) {
                if card.tokens.len() < 2 {
                    bail!("line {}: instance without a subcircuit", card.line);
                }
                stack.push(card.tokens[card.tokens.len() - 1].clone());
            }
        }
        order.push(subckt);
    }
    Ok(order)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn continuation_and_comments() {
        let text = "* title\nr1 a b 1e-05 $w=1\n+ $l=2\nx1 a b\n+ PM_x%A\n.subckt PM_x%A p q\nc1 p q 0.5f\n.ends\n";
        let cards = read_cards(text).unwrap();
        assert_eq!(cards[0].tokens, vec!["r1", "a", "b", "1e-05"]);
        assert_eq!(cards[1].tokens, vec!["x1", "a", "b", "PM_x%A"]);
        assert_eq!(cards[1].line, 4);
        let netlist = read_netlist(text).unwrap();
        assert_eq!(netlist.subckts["PM_x%A"].ports, vec!["p", "q"]);
    }

    #[test]
    fn numbers() {
        assert_eq!(spice_number("1e-05").unwrap(), 1e-5);
        assert!((spice_number("0.0052662f").unwrap() - 5.2662e-18).abs() < 1e-30);
        assert!((spice_number("2meg").unwrap() - 2e6).abs() < 1e-6);
        assert!((spice_number("10kohm").unwrap() - 1e4).abs() < 1e-9);
        assert!(spice_number("abc").is_err());
        assert!(spice_number("1.0x2").is_err());
    }

    #[test]
    fn unclosed_subcircuit_fails() {
        assert!(read_netlist(".subckt a p\nr1 p 0 1\n").is_err());
        assert!(read_netlist(".ends\n").is_err());
    }
}
