// Clock edges, and what the victim does in a run

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Direction {
    Rise,
    Fall,
}

impl Direction {
    pub const BOTH: [Direction; 2] = [Direction::Rise, Direction::Fall];

    pub fn opposite(self) -> Direction {
        match self {
            Direction::Rise => Direction::Fall,
            Direction::Fall => Direction::Rise,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Direction::Rise => "rise",
            Direction::Fall => "fall",
        }
    }

    /// Levels before and after the edge, as shares of the supply.
    pub fn levels(self) -> (f64, f64) {
        match self {
            Direction::Rise => (0.0, 1.0),
            Direction::Fall => (1.0, 0.0),
        }
    }

    pub fn parse(text: &str) -> Option<Direction> {
        match text {
            "rise" => Some(Direction::Rise),
            "fall" => Some(Direction::Fall),
            _ => None,
        }
    }
}

/// What the victim does in a point: an edge of the ICG's clock, or a level held by the ICG.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Victim {
    Switch(Direction),
    Hold { high: bool },
}

impl Victim {
    /// The direction that aggressors "with" the victim take: the victim's own edge, or for a
    /// held victim the edge that would leave its rail, which is the edge that makes a glitch
    /// towards the switching threshold.
    pub fn reference(self) -> Direction {
        match self {
            Victim::Switch(direction) => direction,
            Victim::Hold { high: false } => Direction::Rise,
            Victim::Hold { high: true } => Direction::Fall,
        }
    }

    /// Level of the victim before its edge, or the level it holds.
    pub fn starts_high(self) -> bool {
        match self {
            Victim::Switch(direction) => direction == Direction::Fall,
            Victim::Hold { high } => high,
        }
    }

    pub fn name(self) -> String {
        match self {
            Victim::Switch(direction) => format!("victim {}", direction.name()),
            Victim::Hold { high: false } => "victim low".into(),
            Victim::Hold { high: true } => "victim high".into(),
        }
    }
}
