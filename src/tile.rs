use std::collections::HashMap;

/// Order of the devices' fingers along a row.
///
/// ```text
/// common centroid, 1:1:4   B C C C C A A C C C C B
/// interdigitated, 1:1:4    C C A A C C B B C C C C
/// explicit                 one letter per finger, A for the first device
/// ```
///
/// A common-centroid row is mirrored about its centre, so every device has the array's
/// centroid and a linear gradient cancels. An interdigitated row repeats the devices in turn
/// and leaves each centroid within a unit of the centre.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Pattern {
    CommonCentroid,
    Interdigitated,
    Explicit(Vec<usize>),
}

impl Pattern {
    pub fn parse(text: &str) -> Option<Pattern> {
        match text {
            "ABBA" => Some(Pattern::CommonCentroid),
            "ABAB" => Some(Pattern::Interdigitated),
            _ if !text.is_empty() && text.bytes().all(|b| b.is_ascii_uppercase()) => {
                Some(Pattern::Explicit(text.bytes().map(|b| (b - b'A') as usize).collect()))
            }
            _ => None,
        }
    }
}

/// A diffusion region's net: the common source or one device's drain.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Net {
    Source,
    Drain(usize),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Owner {
    Device(usize),
    Dummy,
}

/// One gate with the nets of the diffusion on its left and right.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Finger {
    pub owner: Owner,
    pub left: Net,
    pub right: Net,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Item {
    Finger(Finger),
    /// The diffusion is cut here because the nets on either side differ.
    Break,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RowPlan {
    /// Fingers per unit device: 2 where the units are split into fingers of half width.
    pub fingers_per_unit: u32,
    pub items: Vec<Item>,
}

impl RowPlan {
    pub fn fingers(&self) -> impl Iterator<Item = &Finger> {
        self.items.iter().filter_map(|i| match i {
            Item::Finger(f) => Some(f),
            Item::Break => None,
        })
    }

    pub fn breaks(&self) -> usize {
        self.items.iter().filter(|i| matches!(i, Item::Break)).count()
    }

    /// Offset of a device's centroid from the row's centre, in finger pitches, breaks ignored.
    pub fn centroid_offset(&self, device: usize) -> f64 {
        let fingers: Vec<&Finger> = self.fingers().collect();
        let centre = (fingers.len() as f64 - 1.0) / 2.0;
        let places: Vec<f64> = fingers
            .iter()
            .enumerate()
            .filter(|(_, f)| f.owner == Owner::Device(device))
            .map(|(i, _)| i as f64)
            .collect();
        places.iter().sum::<f64>() / places.len() as f64 - centre
    }
}

pub struct Request<'a> {
    /// Unit count of each device, from the ratio.
    pub units: &'a [u32],
    pub pattern: &'a Pattern,
    /// Dummy fingers at each row end.
    pub dummies: u32,
    /// True where fingers of half the unit width are legal.
    pub can_split: bool,
}

const BREAK_COST: u64 = 1000;
const RUN_COST: u64 = 1;

/// Every way to order and orient the fingers of a row that the pattern allows: with whole
/// units, and with units split into fingers of half width where that is legal. The caller
/// keeps the one of least area. The error says why the pattern can't be placed.
pub fn plan_rows(request: &Request) -> Result<Vec<RowPlan>, String> {
    let candidates: Vec<(u32, Vec<usize>)> = match request.pattern {
        Pattern::CommonCentroid => common_centroid(request)?,
        Pattern::Interdigitated => {
            let mut splits = vec![1];
            if request.can_split {
                splits.push(2);
            }
            splits.into_iter().map(|split| (split, interdigitated(request.units, split))).collect()
        }
        Pattern::Explicit(owners) => vec![(explicit(request, owners)?, owners.clone())],
    };
    Ok(candidates
        .into_iter()
        .map(|(fingers_per_unit, owners)| {
            let mut items = orient(&owners);
            add_dummies(&mut items, request.dummies);
            RowPlan { fingers_per_unit, items }
        })
        .collect())
}

fn common_centroid(request: &Request) -> Result<Vec<(u32, Vec<usize>)>, String> {
    let odd: Vec<usize> = (0..request.units.len()).filter(|&i| request.units[i] % 2 == 1).collect();
    let mut candidates = Vec::new();
    if odd.len() <= 1 {
        candidates.push((1, mirrored(request.units, 1)));
    }
    if request.can_split {
        candidates.push((2, mirrored(request.units, 2)));
    }
    if candidates.is_empty() {
        let names: Vec<String> = odd.iter().map(|i| format!("D{i}")).collect();
        return Err(format!(
            "{} have an odd unit count and the unit width can't be split into two legal fingers, so no row gives every device the array's centroid",
            names.join(" and ")
        ));
    }
    Ok(candidates)
}

/// A row mirrored about its centre with the fewest diffusion breaks, then the fewest
/// same-device runs longer than a drain pair.
fn mirrored(units: &[u32], split: u32) -> Vec<usize> {
    let counts: Vec<u32> = units.iter().map(|u| u * split).collect();
    let centre = counts.iter().position(|c| c % 2 == 1);
    let mut half: Vec<u32> = counts.iter().map(|c| c / 2).collect();
    let mut memo = HashMap::new();
    let starts: Vec<(u64, Vec<usize>)> = match centre {
        Some(c) => [Open::Source(c), Open::Drain(c)]
            .into_iter()
            .map(|open| outward(&mut half, open, &mut memo))
            .collect(),
        None => (0..half.len())
            .filter(|&d| counts[d] > 0)
            .flat_map(|d| [Open::Source(d), Open::Drain(d)].map(|open| (d, open)))
            .map(|(d, open)| {
                half[d] -= 1;
                let (cost, mut rest) = outward(&mut half, open, &mut memo);
                half[d] += 1;
                rest.insert(0, d);
                (cost, rest)
            })
            .collect(),
    };
    let (_, right) = starts.into_iter().min_by_key(|(cost, _)| *cost).unwrap_or_default();
    let mut row: Vec<usize> = right.iter().rev().copied().collect();
    if let Some(c) = centre {
        row.push(c);
    }
    row.extend(right);
    row
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
enum Open {
    /// The last finger placed shows its source outward; it belongs to this device.
    Source(usize),
    /// The last finger placed shows this device's drain outward.
    Drain(usize),
}

/// Least cost of placing the remaining fingers outward, and their order, by state.
type Memo = HashMap<(Vec<u32>, Open), (u64, Vec<usize>)>;

fn outward(counts: &mut Vec<u32>, open: Open, memo: &mut Memo) -> (u64, Vec<usize>) {
    if counts.iter().all(|&c| c == 0) {
        return (0, Vec::new());
    }
    let key = (counts.clone(), open);
    if let Some(found) = memo.get(&key) {
        return found.clone();
    }
    let mut best: Option<(u64, Vec<usize>)> = None;
    for d in 0..counts.len() {
        if counts[d] == 0 {
            continue;
        }
        let choices: Vec<(u64, Open)> = match open {
            Open::Drain(x) if x == d => vec![(0, Open::Source(d))],
            Open::Drain(_) => vec![(BREAK_COST, Open::Source(d)), (BREAK_COST, Open::Drain(d))],
            Open::Source(p) => vec![(if p == d { RUN_COST } else { 0 }, Open::Drain(d))],
        };
        for (step, next) in choices {
            counts[d] -= 1;
            let (cost, mut rest) = outward(counts, next, memo);
            counts[d] += 1;
            if best.as_ref().is_none_or(|(b, _)| step + cost < *b) {
                rest.insert(0, d);
                best = Some((step + cost, rest));
            }
        }
    }
    let best = best.unwrap_or_default();
    memo.insert(key, best.clone());
    best
}

/// Units in turn, each device as often as its share allows so far.
fn interdigitated(units: &[u32], split: u32) -> Vec<usize> {
    let total: u32 = units.iter().sum();
    let mut placed = vec![0u32; units.len()];
    let mut owners = Vec::new();
    for t in 1..=total as i64 {
        let next = (0..units.len())
            .filter(|&d| placed[d] < units[d])
            .max_by_key(|&d| (units[d] as i64 * t - placed[d] as i64 * total as i64, -(d as i64)))
            .expect("a unit is left while t <= total");
        placed[next] += 1;
        owners.extend(std::iter::repeat_n(next, split as usize));
    }
    owners
}

fn explicit(request: &Request, owners: &[usize]) -> Result<u32, String> {
    let devices = request.units.len();
    if let Some(&bad) = owners.iter().find(|&&d| d >= devices) {
        return Err(format!(
            "letter {} names no device; the ratio has {devices}, A to {}",
            (b'A' + bad as u8) as char,
            (b'A' + devices as u8 - 1) as char
        ));
    }
    let counts: Vec<u32> = (0..devices).map(|d| owners.iter().filter(|&&o| o == d).count() as u32).collect();
    let split = [1, 2]
        .into_iter()
        .find(|s| counts.iter().zip(request.units).all(|(c, u)| *c == u * s))
        .ok_or_else(|| format!("finger counts {counts:?} are not the ratio's units, once or twice each"))?;
    if split == 2 && !request.can_split {
        return Err("two fingers a unit need fingers of half the unit width, which is under the kit's least width".into());
    }
    let n = owners.len();
    for d in 0..devices {
        let twice_sum: usize = owners.iter().enumerate().filter(|(_, &o)| o == d).map(|(i, _)| 2 * i).sum();
        if twice_sum != counts[d] as usize * (n - 1) {
            let offset = twice_sum as f64 / (2.0 * counts[d] as f64) - (n as f64 - 1.0) / 2.0;
            return Err(format!(
                "device D{d} ({}) has its centroid {offset:+} finger pitches from the array's centre; every device needs the array's centroid",
                (b'A' + d as u8) as char
            ));
        }
    }
    Ok(split)
}

fn nets(owner: usize, drain_left: bool) -> (Net, Net) {
    if drain_left {
        (Net::Drain(owner), Net::Source)
    } else {
        (Net::Source, Net::Drain(owner))
    }
}

/// Orientation of every finger with the fewest breaks, by dynamic programming.
fn orient(owners: &[usize]) -> Vec<Item> {
    if owners.is_empty() {
        return Vec::new();
    }
    let mut cost = vec![[0u64; 2]; owners.len()];
    let mut from = vec![[0usize; 2]; owners.len()];
    for i in 1..owners.len() {
        for o in 0..2 {
            let (left, _) = nets(owners[i], o == 1);
            let step = |p: usize| {
                let (_, right) = nets(owners[i - 1], p == 1);
                cost[i - 1][p] + u64::from(right != left)
            };
            let p = if step(0) <= step(1) { 0 } else { 1 };
            cost[i][o] = step(p);
            from[i][o] = p;
        }
    }
    let last = owners.len() - 1;
    let mut o = if cost[last][0] <= cost[last][1] { 0 } else { 1 };
    let mut chosen = vec![0; owners.len()];
    for i in (0..owners.len()).rev() {
        chosen[i] = o;
        o = from[i][o];
    }
    let mut items = Vec::new();
    let mut previous: Option<Net> = None;
    for (i, &owner) in owners.iter().enumerate() {
        let (left, right) = nets(owner, chosen[i] == 1);
        if previous.is_some_and(|p| p != left) {
            items.push(Item::Break);
        }
        items.push(Item::Finger(Finger { owner: Owner::Device(owner), left, right }));
        previous = Some(right);
    }
    items
}

/// Dummies share the end diffusion of the row and show the source outward.
fn add_dummies(items: &mut Vec<Item>, dummies: u32) {
    let end_nets = |item: Option<&Item>| match item {
        Some(Item::Finger(f)) => Some((f.left, f.right)),
        _ => None,
    };
    let Some((first_left, _)) = end_nets(items.first()) else { return };
    let Some((_, last_right)) = end_nets(items.last()) else { return };
    let mut left = Vec::new();
    let mut right = Vec::new();
    for k in 0..dummies {
        let inner_left = if k == 0 { first_left } else { Net::Source };
        let inner_right = if k == 0 { last_right } else { Net::Source };
        left.insert(0, Item::Finger(Finger { owner: Owner::Dummy, left: Net::Source, right: inner_left }));
        right.push(Item::Finger(Finger { owner: Owner::Dummy, left: inner_right, right: Net::Source }));
    }
    left.append(items);
    left.extend(right);
    *items = left;
}

#[cfg(test)]
mod tests {
    use super::*;

    fn owners(plan: &RowPlan) -> String {
        plan.fingers()
            .map(|f| match f.owner {
                Owner::Device(d) => (b'A' + d as u8) as char,
                Owner::Dummy => '.',
            })
            .collect()
    }

    fn plan(units: &[u32], pattern: &str, dummies: u32, can_split: bool) -> Result<RowPlan, String> {
        let pattern = Pattern::parse(pattern).unwrap();
        plan_rows(&Request { units, pattern: &pattern, dummies, can_split }).map(|mut plans| plans.remove(0))
    }

    #[test]
    fn one_one_four_common_centroid_has_no_break() {
        let p = plan(&[1, 1, 4], "ABBA", 1, true).unwrap();
        assert_eq!(p.fingers_per_unit, 2);
        assert_eq!(p.breaks(), 0);
        assert_eq!(owners(&p).len(), 14);
        for d in 0..3 {
            assert_eq!(p.centroid_offset(d), 0.0, "device {d} in {}", owners(&p));
        }
        let row = owners(&p);
        assert_eq!(row, row.chars().rev().collect::<String>());
    }

    #[test]
    fn neighbours_share_diffusion_only_on_one_net() {
        let p = plan(&[1, 1, 4], "ABBA", 2, true).unwrap();
        for pair in p.items.windows(2) {
            if let [Item::Finger(a), Item::Finger(b)] = pair {
                assert_eq!(a.right, b.left);
            }
        }
        let fingers: Vec<&Finger> = p.fingers().collect();
        assert_eq!(fingers[0].owner, Owner::Dummy);
        assert_eq!(fingers[0].left, Net::Source);
        assert_eq!(fingers[1].owner, Owner::Dummy);
    }

    #[test]
    fn even_units_need_no_split() {
        let p = plan(&[2, 2], "ABBA", 0, true).unwrap();
        assert_eq!(p.fingers_per_unit, 1);
        assert_eq!(owners(&p).len(), 4);
        assert_eq!(p.centroid_offset(0), 0.0);
    }

    #[test]
    fn odd_units_without_split_are_refused() {
        let e = plan(&[1, 1, 4], "ABBA", 1, false).unwrap_err();
        assert!(e.contains("D0 and D1"), "{e}");
        assert!(plan(&[1, 2, 4], "ABBA", 1, false).is_ok());
    }

    #[test]
    fn many_odd_devices_still_mirror_with_breaks() {
        let p = plan(&[1, 1, 1, 1], "ABBA", 1, true).unwrap();
        for d in 0..4 {
            assert_eq!(p.centroid_offset(d), 0.0);
        }
    }

    #[test]
    fn interdigitated_keeps_pairs_whole() {
        let pattern = Pattern::Interdigitated;
        let plans = plan_rows(&Request { units: &[1, 1, 4], pattern: &pattern, dummies: 1, can_split: true }).unwrap();
        assert_eq!(plans.len(), 2);
        let p = plans.into_iter().find(|p| p.fingers_per_unit == 2).unwrap();
        assert_eq!(p.breaks(), 0);
        assert_eq!(owners(&p), ".CCAACCBBCCCC.");
    }

    #[test]
    fn explicit_pattern_is_held_to_the_centroid() {
        assert!(plan(&[1, 1, 4], "ACCCCBBCCCCA", 1, true).is_ok());
        let e = plan(&[1, 1, 4], "AACCCCBBCCCC", 1, true).unwrap_err();
        assert!(e.contains("D0 (A)"), "{e}");
        let e = plan(&[1, 1, 4], "ABCC", 1, true).unwrap_err();
        assert!(e.contains("not the ratio"), "{e}");
        let e = plan(&[1, 1, 4], "ABCD", 1, true).unwrap_err();
        assert!(e.contains("letter D"), "{e}");
    }

    #[test]
    fn pattern_words_parse() {
        assert_eq!(Pattern::parse("ABBA"), Some(Pattern::CommonCentroid));
        assert_eq!(Pattern::parse("ABAB"), Some(Pattern::Interdigitated));
        assert_eq!(Pattern::parse("ACCA"), Some(Pattern::Explicit(vec![0, 2, 2, 0])));
        assert_eq!(Pattern::parse("abba"), None);
        assert_eq!(Pattern::parse(""), None);
    }
}
