// Aggressor activities and the pattern families of the worst-case search, over the victim modes

pub use crate::circuit::edge::{Direction, Victim};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Activity {
    Quiet,
    With,
    Against,
}

impl Activity {
    /// The aggressor's edge in a point whose victim edge (or glitch direction) is `reference`.
    pub fn edge(self, reference: Direction) -> Option<Direction> {
        match self {
            Activity::Quiet => None,
            Activity::With => Some(reference),
            Activity::Against => Some(reference.opposite()),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Activity::Quiet => "quiet",
            Activity::With => "with",
            Activity::Against => "against",
        }
    }

    pub fn parse(text: &str) -> Option<Activity> {
        match text {
            "quiet" => Some(Activity::Quiet),
            "with" => Some(Activity::With),
            "against" => Some(Activity::Against),
            _ => None,
        }
    }
}

/// The figures of the search: push-out (aggressors quiet or against the victim), pull-in
/// (quiet or with it), the glitch on a held victim towards the other rail (quiet or leaving the
/// victim's rail), and the undershoot or overshoot past the victim's own rail (quiet or moving
/// towards it).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Family {
    PushOut(Direction),
    PullIn(Direction),
    Glitch { high: bool },
    PastRail { high: bool },
}

impl Family {
    pub fn all() -> Vec<Family> {
        let mut families = Vec::new();
        for direction in Direction::BOTH {
            families.push(Family::PushOut(direction));
            families.push(Family::PullIn(direction));
        }
        for high in [false, true] {
            families.push(Family::Glitch { high });
            families.push(Family::PastRail { high });
        }
        families
    }

    pub fn victim(self) -> Victim {
        match self {
            Family::PushOut(direction) | Family::PullIn(direction) => Victim::Switch(direction),
            Family::Glitch { high } | Family::PastRail { high } => Victim::Hold { high },
        }
    }

    /// The activity of a switching aggressor in this family.
    pub fn active(self) -> Activity {
        match self {
            Family::PushOut(_) | Family::PastRail { .. } => Activity::Against,
            Family::PullIn(_) | Family::Glitch { .. } => Activity::With,
        }
    }

    pub fn is_delay(self) -> bool {
        matches!(self, Family::PushOut(_) | Family::PullIn(_))
    }

    pub fn name(self) -> String {
        match self {
            Family::PushOut(direction) => format!("push-out {}", direction.name()),
            Family::PullIn(direction) => format!("pull-in {}", direction.name()),
            Family::Glitch { high: false } => "glitch low".into(),
            Family::Glitch { high: true } => "glitch high".into(),
            Family::PastRail { high: false } => "undershoot low".into(),
            Family::PastRail { high: true } => "overshoot high".into(),
        }
    }

    /// Key used in reports and file names, such as push_out_rise.
    pub fn key(self) -> String {
        self.name().replace(['-', ' '], "_")
    }

    /// Every pattern of the family: each aggressor quiet or active, not all quiet.
    pub fn patterns(self, aggressors: usize) -> Vec<Vec<Activity>> {
        let mut patterns = Vec::new();
        for mask in 1..(1usize << aggressors) {
            patterns.push(
                (0..aggressors).map(|k| if mask & (1 << k) != 0 { self.active() } else { Activity::Quiet }).collect(),
            );
        }
        patterns
    }
}

/// A pattern as text, such as "against, quiet".
pub fn describe(activities: &[Activity]) -> String {
    activities.iter().map(|activity| activity.name()).collect::<Vec<_>>().join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn push_out_aggressors_switch_against_the_victim() {
        assert_eq!(Activity::Against.edge(Victim::Switch(Direction::Rise).reference()), Some(Direction::Fall));
        assert_eq!(Activity::With.edge(Victim::Switch(Direction::Fall).reference()), Some(Direction::Fall));
        assert_eq!(Activity::With.edge(Victim::Hold { high: false }.reference()), Some(Direction::Rise));
        assert_eq!(Activity::With.edge(Victim::Hold { high: true }.reference()), Some(Direction::Fall));
        assert_eq!(Activity::Quiet.edge(Direction::Rise), None);
    }

    #[test]
    fn families_cover_every_non_quiet_pattern() {
        let patterns = Family::PushOut(Direction::Rise).patterns(2);
        assert_eq!(patterns.len(), 3);
        assert!(patterns.contains(&vec![Activity::Against, Activity::Against]));
        assert!(patterns.contains(&vec![Activity::Quiet, Activity::Against]));
        assert!(patterns.iter().all(|pattern| pattern.iter().any(|activity| *activity != Activity::Quiet)));
        assert_eq!(Family::Glitch { high: false }.patterns(1), vec![vec![Activity::With]]);
        assert_eq!(Family::PastRail { high: true }.patterns(1), vec![vec![Activity::Against]]);
        assert_eq!(Family::all().len(), 8);
    }
}
