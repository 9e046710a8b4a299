//! The latch-up distance of Magic's deck (LU.2 and LU.3), checked on a drawn layout.

use crate::error::{illegal, Result};
use crate::geom::{um_text, Nm, Point, Rect};
use crate::layout::Layout;
use crate::tech::rules::{LICON_1, LU_2, LU_3};
use crate::tech::{Layer, Rule};

/// The latch-up rule of a diffusion: LU.3 for P-diffusion, which stands in an n-well, and LU.2
/// for N-diffusion
pub fn rule(in_well: bool) -> Rule {
    if in_well {
        LU_3
    } else {
        LU_2
    }
}

/// How far a tap contact's reach extends past its own edge
pub fn reach(rule: Rule) -> Nm {
    rule.value - LICON_1.value / 2
}

/// Refuses a layout in which some point of a source/drain diffusion lies further from every tap
/// contact of the other kind than LU.2 or LU.3 allows. Diffusion and tap under an n-well are P
/// and n, the rest N and p. As in Magic, the gates are left out and the distance is the larger
/// of the x and y distances to a contact's centre.
///
/// Magic's reach from a p-tap stops at an n-well and its reach from an n-tap stays inside the
/// well. So an n-tap counts only for diffusion in the same well, and a p-tap only where no
/// n-well touches the box that spans it and the diffusion.
pub fn check(lay: &Layout) -> Result<()> {
    let wells: Vec<Rect> = lay.on(Layer::Nwell).map(|s| s.rect).collect();
    let taps: Vec<Rect> = lay.on(Layer::Tap).map(|s| s.rect).collect();
    let gates: Vec<Rect> = lay.on(Layer::Poly).map(|s| s.rect).collect();
    let contacts: Vec<Rect> = lay.on(Layer::Licon).map(|s| s.rect).filter(|c| taps.iter().any(|t| t.overlaps(c))).collect();

    for diff in lay.on(Layer::Diff).map(|s| s.rect) {
        let in_well = wells.iter().any(|w| w.overlaps(&diff));
        let rule = rule(in_well);
        let counts = |c: &&Rect| {
            if in_well {
                wells.iter().any(|w| w.contains(c) && w.contains(&diff))
            } else {
                !wells.iter().any(|w| w.overlaps(&c.union(&diff)))
            }
        };
        let taps: Vec<Rect> = contacts.iter().filter(counts).copied().collect();

        // what is left of the source and drain once every tap's reach is taken away
        let mut open = vec![diff];
        for gate in gates.iter().filter(|g| g.overlaps(&diff)) {
            open = open.iter().flat_map(|part| part.minus(gate)).collect();
        }
        for tap in &taps {
            let reached = tap.grow(reach(rule));
            if reached.overlaps(&diff) {
                open = open.iter().flat_map(|part| part.minus(&reached)).collect();
            }
        }

        let Some((at, distance)) = farthest(&open, &taps) else { continue };
        let (kind, tap) = if in_well { ("P", "n") } else { ("N", "p") };
        let place = format!("a point of {kind}-diffusion at ({}, {}) um", um_text(at.x), um_text(at.y));
        return match distance {
            Some(d) => illegal(format!(
                "{place} lies {} um from the nearest {tap}-tap contact, over the {} um of {}",
                um_text(d),
                um_text(rule.value),
                rule.name
            )),
            None => illegal(format!("{place} has no {tap}-tap contact within the {} um of {}", um_text(rule.value), rule.name)),
        };
    }
    Ok(())
}

/// The corner or centre of the open parts that lies furthest from the taps' centres, and its
/// distance (None where there is no tap).
fn farthest(open: &[Rect], taps: &[Rect]) -> Option<(Point, Option<Nm>)> {
    let distance = |p: Point| {
        let twice = taps.iter().map(|t| (2 * p.x - t.x0 - t.x1).abs().max((2 * p.y - t.y0 - t.y1).abs())).min();
        twice.map(|d| (d + 1) / 2)
    };
    open.iter()
        .flat_map(|r| {
            let (x, y) = ((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2);
            [(r.x0, r.y0), (r.x1, r.y0), (r.x0, r.y1), (r.x1, r.y1), (x, y)].map(|(x, y)| Point { x, y })
        })
        .map(|p| (p, distance(p)))
        .max_by_key(|(_, d)| d.unwrap_or(Nm::MAX))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::NetId;
    use crate::Error;

    /// A p-tap with one contact centred on the origin
    fn tap_at_origin(lay: &mut Layout) {
        lay.add(Layer::Tap, Rect::new(-145, -145, 145, 145), None);
        lay.add(Layer::Licon, Rect::new(-85, -85, 85, 85), None);
        lay.wire(Layer::Li, Rect::new(-145, -145, 145, 145), NetId(0));
    }

    /// A diffusion whose far edge lies `x1` to the right of the origin
    fn diff_to(lay: &mut Layout, x1: Nm) {
        lay.add(Layer::Diff, Rect::new(x1 - 1000, -210, x1, 210), None);
    }

    fn refusal(lay: &Layout) -> String {
        match check(lay) {
            Err(Error::Illegal(m)) => m,
            other => panic!("expected a refusal, got {other:?}"),
        }
    }

    #[test]
    fn n_diffusion_just_inside_and_just_outside_lu2() {
        let mut inside = Layout::default();
        tap_at_origin(&mut inside);
        diff_to(&mut inside, LU_2.value);
        assert_eq!(check(&inside), Ok(()));

        let mut outside = Layout::default();
        tap_at_origin(&mut outside);
        diff_to(&mut outside, LU_2.value + 5);
        let m = refusal(&outside);
        assert!(m.contains("N-diffusion at (15.005, ") && m.contains("15.005 um from the nearest p-tap contact, over the 15 um of LU.2"), "{m}");
    }

    #[test]
    fn p_diffusion_just_inside_and_just_outside_lu3() {
        for (x1, legal) in [(LU_3.value, true), (LU_3.value + 5, false)] {
            let mut lay = Layout::default();
            tap_at_origin(&mut lay);
            diff_to(&mut lay, x1);
            lay.add(Layer::Nwell, Rect::new(-1000, -1000, 20_000, 1000), None);
            if legal {
                assert_eq!(check(&lay), Ok(()));
            } else {
                assert!(refusal(&lay).contains("from the nearest n-tap contact, over the 15 um of LU.3"));
            }
        }
    }

    #[test]
    fn the_distance_is_taken_along_x_and_y_apart() {
        let mut lay = Layout::default();
        tap_at_origin(&mut lay);
        lay.add(Layer::Diff, Rect::new(14_000, 14_000, LU_2.value, LU_2.value), None);
        assert_eq!(check(&lay), Ok(()), "a corner 15 um away both ways is 15 um away");
    }

    #[test]
    fn a_tap_beyond_a_well_does_not_count() {
        // an n-tap in another well, and a p-tap with an n-well between it and the diffusion
        let mut lay = Layout::default();
        tap_at_origin(&mut lay);
        lay.add(Layer::Nwell, Rect::new(-1000, -1000, 1000, 1000), None);
        lay.add(Layer::Nwell, Rect::new(3000, -1000, 20_000, 1000), None);
        diff_to(&mut lay, 6000);
        assert!(refusal(&lay).contains("has no n-tap contact within the 15 um of LU.3"));

        let mut lay = Layout::default();
        tap_at_origin(&mut lay);
        diff_to(&mut lay, 6000);
        assert_eq!(check(&lay), Ok(()));
        lay.add(Layer::Nwell, Rect::new(2000, -3000, 3000, 3000), None);
        assert!(refusal(&lay).contains("has no p-tap contact"));
    }

    #[test]
    fn gates_are_left_out() {
        let mut lay = Layout::default();
        tap_at_origin(&mut lay);
        diff_to(&mut lay, LU_2.value + 500);
        lay.add(Layer::Poly, Rect::new(LU_2.value, -340, LU_2.value + 500, 340), None);
        assert_eq!(check(&lay), Ok(()), "only the source and drain must lie within reach");
        lay.shapes.retain(|s| s.layer != Layer::Poly);
        assert!(check(&lay).is_err());
    }

    #[test]
    fn a_diffusion_with_no_tap_is_refused() {
        let mut lay = Layout::default();
        diff_to(&mut lay, 0);
        assert!(refusal(&lay).contains("has no p-tap contact"));
        lay.add(Layer::Licon, Rect::new(-85, -85, 85, 85), None);
        assert!(refusal(&lay).contains("has no p-tap contact"), "a contact off any tap is no tap contact");
        assert_eq!(check(&Layout::default()), Ok(()), "no diffusion, nothing to keep in reach");
    }

    #[test]
    fn the_farthest_point_is_named_in_either_order() {
        let taps = [Rect::new(-85, -85, 85, 85)];
        let near = Rect::new(15_000, 0, 15_100, 100);
        let far = Rect::new(16_000, 0, 16_200, 100);
        for open in [[near, far], [far, near]] {
            let (at, distance) = farthest(&open, &taps).unwrap();
            assert_eq!((at.x, distance), (16_200, Some(16_200)));
        }
        let two = [Rect::new(-85, -85, 85, 85), Rect::new(30_000, -85, 30_170, 85)];
        let (_, distance) = farthest(&[Rect::new(14_000, 0, 16_170, 10)], &two).unwrap();
        assert_eq!(distance, Some(15_000), "the nearer tap sets each point's distance");
        assert_eq!(farthest(&[], &taps), None);
        assert_eq!(farthest(&[near], &[]).map(|(_, d)| d), Some(None));
    }
}
