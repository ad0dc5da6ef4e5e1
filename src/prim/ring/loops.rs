use crate::geom::{Point, Rect};

/// True when the two share area or an edge of some length. A touch at a corner only does not join.
pub fn joined(a: &Rect, b: &Rect) -> bool {
    let x_length = a.x1.min(b.x1) - a.x0.max(b.x0);
    let y_length = a.y1.min(b.y1) - a.y0.max(b.y0);
    x_length >= 0 && y_length >= 0 && (x_length > 0 || y_length > 0)
}

/// The rectangles grouped into the pieces of their union, each piece by the indices of its rectangles.
pub fn pieces(rects: &[Rect]) -> Vec<Vec<usize>> {
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    fn root(parent: &mut [usize], mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if joined(&rects[i], &rects[j]) {
                let (a, b) = (root(&mut parent, i), root(&mut parent, j));
                parent[a] = b;
            }
        }
    }
    let mut groups: Vec<(usize, Vec<usize>)> = Vec::new();
    for i in 0..rects.len() {
        let r = root(&mut parent, i);
        match groups.iter_mut().find(|(g, _)| *g == r) {
            Some((_, members)) => members.push(i),
            None => groups.push((r, vec![i])),
        }
    }
    groups.into_iter().map(|(_, members)| members).collect()
}

/// The holes that the union of the rectangles closes, each as the grid cells that fill it.
pub fn holes(rects: &[Rect]) -> Vec<Vec<Rect>> {
    if rects.is_empty() {
        return Vec::new();
    }
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);
    let cell = |i: usize, j: usize| Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
    let covered: Vec<Vec<bool>> = (0..columns).map(|i| (0..rows).map(|j| rects.iter().any(|r| r.contains(&cell(i, j)))).collect()).collect();

    // open cells that reach the border are outside
    let mut label = vec![vec![usize::MAX; rows]; columns];
    let mut regions: Vec<(bool, Vec<Rect>)> = Vec::new();
    for i in 0..columns {
        for j in 0..rows {
            if covered[i][j] || label[i][j] != usize::MAX {
                continue;
            }
            let id = regions.len();
            let mut outside = false;
            let mut members = Vec::new();
            let mut stack = vec![(i, j)];
            label[i][j] = id;
            while let Some((a, b)) = stack.pop() {
                members.push(cell(a, b));
                outside |= a == 0 || b == 0 || a + 1 == columns || b + 1 == rows;
                let mut next = Vec::new();
                if a > 0 {
                    next.push((a - 1, b));
                }
                if b > 0 {
                    next.push((a, b - 1));
                }
                if a + 1 < columns {
                    next.push((a + 1, b));
                }
                if b + 1 < rows {
                    next.push((a, b + 1));
                }
                for (c, d) in next {
                    if !covered[c][d] && label[c][d] == usize::MAX {
                        label[c][d] = id;
                        stack.push((c, d));
                    }
                }
            }
            regions.push((outside, members));
        }
    }
    regions.into_iter().filter(|(outside, _)| !outside).map(|(_, cells)| cells).collect()
}

pub fn hole_contains(hole: &[Rect], point: Point) -> bool {
    hole.iter().any(|cell| cell.contains_point(point))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn frame() -> Vec<Rect> {
        vec![Rect::new(0, 0, 100, 10), Rect::new(90, 0, 100, 100), Rect::new(0, 90, 100, 100), Rect::new(0, 0, 10, 100)]
    }

    #[test]
    fn a_closed_frame_has_one_hole() {
        let frame = frame();
        assert_eq!(pieces(&frame).len(), 1);
        let holes = holes(&frame);
        assert_eq!(holes.len(), 1);
        assert!(hole_contains(&holes[0], Point::new(50, 50)));
        assert!(!hole_contains(&holes[0], Point::new(5, 50)));
    }

    #[test]
    fn a_frame_with_a_gap_has_none() {
        let mut frame = frame();
        frame[0] = Rect::new(0, 0, 60, 10);
        frame.push(Rect::new(65, 0, 100, 10));
        assert_eq!(pieces(&frame).len(), 1, "the two halves still hang together through the sides");
        assert!(holes(&frame).is_empty());
    }

    #[test]
    fn a_touch_at_a_corner_joins_nothing() {
        let rects = [Rect::new(0, 0, 10, 10), Rect::new(10, 10, 20, 20), Rect::new(10, 0, 20, 5)];
        assert!(!joined(&rects[0], &rects[1]));
        assert!(joined(&rects[0], &rects[2]));
        assert_eq!(pieces(&rects).len(), 2);
    }

    #[test]
    fn two_frames_have_two_holes() {
        let mut rects = frame();
        rects.extend(frame().iter().map(|r| r.translate(200, 0)));
        assert_eq!(pieces(&rects).len(), 2);
        assert_eq!(holes(&rects).len(), 2);
    }
}
