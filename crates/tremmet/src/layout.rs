//! Layout database: cells of rectangles, labels, pins and instances

use crate::geom::{Nm, Point, Rect};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Analog,
    Power,
    Ground,
}

/// A port: its shape on metal and the label Magic and the LEF writer read.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    pub direction: Direction,
    pub usage: Use,
}

/// A net name on metal that is not a port, for the layout checks.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub at: Point,
}

/// A placed cell, or an array of copies of it: `columns` along x `step.0` apart and `rows`
/// along y `step.1` apart, the first at `origin`. A plain instance is one by one.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub origin: Point,
    pub columns: u32,
    pub rows: u32,
    pub step: (Nm, Nm),
}

impl Instance {
    pub fn is_array(&self) -> bool {
        self.columns > 1 || self.rows > 1
    }

    /// The origin of every copy, row by row.
    pub fn origins(&self) -> impl Iterator<Item = Point> + '_ {
        (0..self.rows as Nm).flat_map(move |row| {
            (0..self.columns as Nm).map(move |column| {
                Point::new(self.origin.x + column * self.step.0, self.origin.y + row * self.step.1)
            })
        })
    }

    /// The box over every copy of a cell whose extent is `sub`.
    pub fn span(&self, sub: &Rect) -> Rect {
        let last = Point::new(
            self.origin.x + (self.columns as Nm - 1) * self.step.0,
            self.origin.y + (self.rows as Nm - 1) * self.step.1,
        );
        sub.shift(self.origin.x, self.origin.y).union(&sub.shift(last.x, last.y))
    }
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct LayoutCell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl LayoutCell {
    pub fn new(name: &str) -> Self {
        LayoutCell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) -> Rect {
        self.shapes.push(Shape { layer, rect });
        rect
    }

    pub fn rect_nm(&mut self, layer: Layer, x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        self.rect(layer, Rect::new(x0, y0, x1, y1))
    }

    /// Adds a port shape; the metal under it must be drawn on its own.
    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect, direction: Direction, usage: Use) {
        self.pins.push(Pin {
            name: name.to_string(),
            layer,
            rect,
            direction,
            usage,
        });
    }

    pub fn label(&mut self, text: &str, at: Point) {
        self.labels.push(Label {
            text: text.to_string(),
            at,
        });
    }

    pub fn place(&mut self, cell: &str, name: &str, origin: Point) {
        self.place_array(cell, name, origin, (1, 1), (0, 0));
    }

    /// Places `counts` columns and rows of a cell, `step` apart along x and y.
    pub fn place_array(
        &mut self,
        cell: &str,
        name: &str,
        origin: Point,
        counts: (u32, u32),
        step: (Nm, Nm),
    ) {
        assert!(counts.0 > 0 && counts.1 > 0, "array {name} of {cell} is empty");
        self.instances.push(Instance {
            cell: cell.to_string(),
            name: name.to_string(),
            origin,
            columns: counts.0,
            rows: counts.1,
            step,
        });
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// Moves everything the cell holds by (dx, dy).
    pub fn shift(&mut self, dx: Nm, dy: Nm) {
        for s in &mut self.shapes {
            s.rect = s.rect.shift(dx, dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.shift(dx, dy);
        }
        for l in &mut self.labels {
            l.at.x += dx;
            l.at.y += dy;
        }
        for i in &mut self.instances {
            i.origin.x += dx;
            i.origin.y += dy;
        }
    }

    /// Shifts a cell so that its own extent starts at the origin; its instances must lie
    /// within its own shapes.
    pub fn normalise(&mut self) {
        if let Some(extent) = self.own_extent() {
            self.shift(-extent.x0, -extent.y0);
        }
    }

    /// The extent of the cell's own shapes, without its instances.
    pub fn own_extent(&self) -> Option<Rect> {
        Rect::bounding(self.shapes.iter().map(|s| &s.rect))
    }
}

/// Every cell of a build, leaf cells first.
#[derive(Clone, Debug, Default)]
pub struct LayoutDb {
    pub cells: Vec<LayoutCell>,
}

impl LayoutDb {
    pub fn add(&mut self, cell: LayoutCell) {
        assert!(
            self.cell(&cell.name).is_none(),
            "layout cell {} added twice",
            cell.name
        );
        self.cells.push(cell);
    }

    pub fn cell(&self, name: &str) -> Option<&LayoutCell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// The extent of a cell with all its instances.
    pub fn extent(&self, name: &str) -> Option<Rect> {
        let cell = self.cell(name)?;
        let mut boxes: Vec<Rect> = cell.own_extent().into_iter().collect();
        for inst in &cell.instances {
            if let Some(sub) = self.extent(&inst.cell) {
                boxes.push(inst.span(&sub));
            }
        }
        Rect::bounding(boxes.iter())
    }

    /// A cell's shapes with its instances flattened into its frame.
    pub fn flat_shapes(&self, name: &str) -> Vec<Shape> {
        self.flatten(name, &|cell: &LayoutCell| cell.shapes.clone(), &|s: Shape, dx, dy| Shape {
            layer: s.layer,
            rect: s.rect.shift(dx, dy),
        })
    }

    /// Walks a cell and its instances, moving what `own` takes from each into the top frame,
    /// once for every copy of an array.
    fn flatten<T: Clone>(
        &self,
        name: &str,
        own: &dyn Fn(&LayoutCell) -> Vec<T>,
        shift: &dyn Fn(T, Nm, Nm) -> T,
    ) -> Vec<T> {
        let mut out = Vec::new();
        if let Some(cell) = self.cell(name) {
            out.extend(own(cell));
            for inst in &cell.instances {
                let items = self.flatten(&inst.cell, own, shift);
                for at in inst.origins() {
                    out.extend(items.iter().map(|item| shift(item.clone(), at.x, at.y)));
                }
            }
        }
        out
    }

    /// Shifts a cell so that its extent with its instances starts at the origin.
    pub fn normalise(&mut self, name: &str) {
        let Some(extent) = self.extent(name) else {
            return;
        };
        let cell = self
            .cells
            .iter_mut()
            .find(|c| c.name == name)
            .expect("extent found the cell");
        cell.shift(-extent.x0, -extent.y0);
    }

    /// A cell's labels with its instances' labels moved into its frame.
    pub fn flat_labels(&self, name: &str) -> Vec<Label> {
        self.flatten(name, &|cell: &LayoutCell| cell.labels.clone(), &|l: Label, dx, dy| Label {
            text: l.text,
            at: Point::new(l.at.x + dx, l.at.y + dy),
        })
    }

    /// Names of a cell and every cell below it, leaves first.
    pub fn hierarchy(&self, name: &str) -> Vec<String> {
        let mut out: Vec<String> = Vec::new();
        if let Some(cell) = self.cell(name) {
            for inst in &cell.instances {
                for sub in self.hierarchy(&inst.cell) {
                    if !out.contains(&sub) {
                        out.push(sub);
                    }
                }
            }
            out.push(cell.name.clone());
        }
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A top holding a 3 x 2 array of a one-square leaf and a plain instance of it.
    fn arrayed() -> LayoutDb {
        let mut leaf = LayoutCell::new("leaf");
        leaf.rect_nm(Layer::Cont, 0, 0, 160, 160);
        leaf.label("X", Point::new(80, 80));
        let mut top = LayoutCell::new("top");
        top.place_array("leaf", "A", Point::new(1000, 500), (3, 2), (340, 400));
        top.place("leaf", "B", Point::new(-200, -100));
        let mut db = LayoutDb::default();
        db.add(leaf);
        db.add(top);
        db
    }

    #[test]
    fn array_flattens_to_every_copy() {
        let db = arrayed();
        let corners: Vec<(Nm, Nm)> = db.flat_shapes("top").iter().map(|s| (s.rect.x0, s.rect.y0)).collect();
        println!("flattened array: {corners:?}");
        assert_eq!(
            corners,
            vec![(1000, 500), (1340, 500), (1680, 500), (1000, 900), (1340, 900), (1680, 900), (-200, -100)]
        );
        let labels = db.flat_labels("top");
        assert_eq!(labels.len(), 7);
        assert_eq!(labels[5].at, Point::new(1760, 980));
    }

    #[test]
    fn array_extent_reaches_the_last_copy() {
        let extent = arrayed().extent("top");
        println!("array extent: {extent:?}");
        assert_eq!(extent, Some(Rect::new(-200, -100, 1840, 1060)));
    }

    #[test]
    fn normalise_moves_an_array_with_its_cell() {
        let mut db = arrayed();
        db.normalise("top");
        assert_eq!(db.extent("top"), Some(Rect::new(0, 0, 2040, 1160)));
        let array = &db.cell("top").unwrap().instances[0];
        println!("normalised array at {:?}", array.origin);
        assert_eq!(
            (array.origin, array.columns, array.rows, array.step),
            (Point::new(1200, 600), 3, 2, (340, 400))
        );
    }

    #[test]
    fn hierarchy_names_an_arrayed_cell_once() {
        let names = arrayed().hierarchy("top");
        println!("hierarchy: {names:?}");
        assert_eq!(names, vec!["leaf", "top"]);
    }
}
