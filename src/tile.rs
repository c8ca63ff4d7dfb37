use crate::error::{Error, Result};
use crate::order::{column_net, dac6_ports, matrix_ports, row_net, Order, COLUMNS, ROWS, UNIT_COLUMNS};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};
use crate::files::{make_parent, path_options};
use std::collections::BTreeMap;
use std::path::Path;

// lengths in nm, the GDS database unit
const GRID: i64 = 5;
const SPACE: i64 = 400;
const EDGE: i64 = 200;
const OVERLAP: i64 = 200;
const TRACK: i64 = 400;
const SUPPLY: i64 = 1000;
const BUS: i64 = 2000;
const ENCLOSURE: i64 = 100;
const LEAST_ENCLOSURE: i64 = 65;
const PAD: i64 = 500;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Metal1,
    Metal2,
    Metal3,
    Metal4,
    Via1,
    Via2,
    Via3,
}

const METALS: [Layer; 4] = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4];

impl Layer {
    fn gds(self) -> (i16, i16) {
        match self {
            Layer::Metal1 => (68, 20),
            Layer::Metal2 => (69, 20),
            Layer::Metal3 => (70, 20),
            Layer::Metal4 => (71, 20),
            Layer::Via1 => (68, 44),
            Layer::Via2 => (69, 44),
            Layer::Via3 => (70, 44),
        }
    }

    fn label(self) -> (i16, i16) {
        (self.gds().0, 5)
    }

    fn pin(self) -> i16 {
        16
    }

    fn metal(layer: i16, datatype: i16) -> Option<Layer> {
        METALS.into_iter().find(|metal| metal.gds() == (layer, datatype))
    }

    fn labelled(layer: i16, texttype: i16) -> Option<Layer> {
        METALS.into_iter().find(|metal| metal.label() == (layer, texttype))
    }

    /// The cut above a metal, with its size and spacing.
    fn cut(self) -> (Layer, Layer, i64, i64) {
        match self {
            Layer::Metal1 => (Layer::Via1, Layer::Metal2, 150, 170),
            Layer::Metal2 => (Layer::Via2, Layer::Metal3, 200, 200),
            _ => (Layer::Via3, Layer::Metal4, 200, 200),
        }
    }

    fn lef(self) -> &'static str {
        match self {
            Layer::Metal1 => "met1",
            Layer::Metal2 => "met2",
            Layer::Metal3 => "met3",
            Layer::Metal4 => "met4",
            Layer::Via1 => "via",
            Layer::Via2 => "via2",
            Layer::Via3 => "via3",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    fn shifted(self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    fn overlap(self, other: Rect) -> Option<Rect> {
        let found = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (found.x0 < found.x1 && found.y0 < found.y1).then_some(found)
    }

    fn centre(self) -> (i64, i64) {
        (snap((self.x0 + self.x1) / 2), snap((self.y0 + self.y1) / 2))
    }

    fn contains(self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }
}

fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

// leaf cells

/// A leaf as the tiler needs it: its size and the line of each port.
#[derive(Debug, Clone, PartialEq)]
pub struct Leaf {
    pub width: i64,
    pub height: i64,
    pub ports: BTreeMap<String, (Layer, Rect)>,
}

fn rectangle(points: &[GdsPoint]) -> Option<Rect> {
    let xs: Vec<i64> = points.iter().map(|point| point.x as i64).collect();
    let ys: Vec<i64> = points.iter().map(|point| point.y as i64).collect();
    let rect = Rect::new(*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?);
    let corners = points.iter().all(|point| {
        (point.x as i64 == rect.x0 || point.x as i64 == rect.x1) && (point.y as i64 == rect.y0 || point.y as i64 == rect.y1)
    });
    corners.then_some(rect)
}

fn find_struct<'a>(library: &'a GdsLibrary, name: &str) -> Option<&'a GdsStruct> {
    library.structs.iter().find(|cell| cell.name == name)
}

/// The port lines of a leaf: each port label on metal 3 or 4 lies on a rectangle of that metal.
pub fn read_leaf(library: &GdsLibrary, name: &str) -> Result<Leaf> {
    let cell = find_struct(library, name).ok_or_else(|| Error::Parse(format!("no cell {name} in its GDS")))?;
    let mut boundary = None;
    let mut shapes = Vec::new();
    let mut labels = Vec::new();
    for element in &cell.elems {
        match element {
            GdsElement::GdsBoundary(shape) => {
                let layer = match (shape.layer, shape.datatype) {
                    (235, 4) => {
                        boundary = rectangle(&shape.xy);
                        continue;
                    }
                    (layer, datatype) => match Layer::metal(layer, datatype) {
                        Some(metal) => metal,
                        None => continue,
                    },
                };
                if let Some(rect) = rectangle(&shape.xy) {
                    shapes.push((layer, rect));
                }
            }
            GdsElement::GdsTextElem(text) => {
                let Some(layer) = Layer::labelled(text.layer, text.texttype) else {
                    continue;
                };
                labels.push((text.string.clone(), layer, text.xy.x as i64, text.xy.y as i64));
            }
            _ => {}
        }
    }
    let boundary = boundary.ok_or_else(|| Error::Parse(format!("{name} has no boundary on 235/4")))?;
    if (boundary.x0, boundary.y0) != (0, 0) {
        return Err(Error::Parse(format!("{name}'s boundary does not start at the origin")));
    }
    let mut ports = BTreeMap::new();
    for (port, layer, x, y) in labels {
        let own: Vec<Rect> = shapes.iter().filter(|(other, _)| *other == layer).map(|(_, rect)| *rect).collect();
        let start = own
            .iter()
            .find(|rect| rect.contains(x, y))
            .ok_or_else(|| Error::Parse(format!("{name}: label {port} lies on no rectangle of its metal")))?;
        ports.insert(port, (layer, line_through(&own, *start)));
    }
    Ok(Leaf { width: boundary.x1, height: boundary.y1, ports })
}

/// The whole line that a rectangle belongs to. Magic cuts a line into pieces where a wider via
/// pad sits on it, so the line runs on through every piece that spans its width.
fn line_through(rects: &[Rect], start: Rect) -> Rect {
    let reach = |vertical: bool| {
        let (mut low, mut high) = if vertical { (start.y0, start.y1) } else { (start.x0, start.x1) };
        loop {
            let before = (low, high);
            for rect in rects {
                let (spans, from, to) = if vertical {
                    (rect.x0 <= start.x0 && rect.x1 >= start.x1, rect.y0, rect.y1)
                } else {
                    (rect.y0 <= start.y0 && rect.y1 >= start.y1, rect.x0, rect.x1)
                };
                if spans && from <= high && to >= low {
                    low = low.min(from);
                    high = high.max(to);
                }
            }
            if (low, high) == before {
                return (low, high);
            }
        }
    };
    let (y0, y1) = reach(true);
    let (x0, x1) = reach(false);
    if y1 - y0 > x1 - x0 {
        Rect::new(start.x0, y0, start.x1, y1)
    } else {
        Rect::new(x0, start.y0, x1, start.y1)
    }
}

const LEAVES: [&str; 3] = ["unit_cell", "bias_cell", "dummy_cell"];
const ROW_PORTS: [&str; 9] = ["VSS", "VBN", "VBC", "VSC", "VLIM", "ROW", "ROWP", "CLK", "VDD"];
const COLUMN_PORTS: [&str; 3] = ["COL", "IOUT", "IOUTB"];

/// Abutment needs every leaf the same size with the same lines: the row lines across the whole
/// width on metal 3, the column lines up the whole height on metal 4.
pub fn check_leaves(leaves: &[Leaf]) -> Result<()> {
    let first = &leaves[0];
    for (name, leaf) in LEAVES.iter().zip(leaves) {
        if (leaf.width, leaf.height) != (first.width, first.height) {
            return Err(Error::Design(format!("{name} is not the size of unit_cell")));
        }
        if let Some(port) = first.ports.keys().chain(leaf.ports.keys()).find(|port| leaf.ports.get(*port) != first.ports.get(*port)) {
            return Err(Error::Design(format!("{name} differs from unit_cell at port {port}")));
        }
    }
    for port in ROW_PORTS {
        match first.ports.get(port) {
            Some((Layer::Metal3, rect)) if rect.x0 == 0 && rect.x1 == first.width => {}
            _ => return Err(Error::Design(format!("port {port} is not a metal 3 line across the cell"))),
        }
    }
    for port in COLUMN_PORTS {
        match first.ports.get(port) {
            Some((Layer::Metal4, rect)) if rect.y0 == 0 && rect.y1 == first.height => {}
            _ => return Err(Error::Design(format!("port {port} is not a metal 4 line up the cell"))),
        }
    }
    Ok(())
}

// the top cell

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: String,
}

/// How a block is placed: as drawn, turned 90 degrees counter-clockwise, or mirrored in y.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Orient {
    North,
    West,
    FlippedSouth,
}

impl Orient {
    /// A point of the block, in the parent, for the block placed at (x, y).
    pub fn place(self, x: i64, y: i64, point: (i64, i64)) -> (i64, i64) {
        match self {
            Orient::North => (x + point.0, y + point.1),
            Orient::West => (x - point.1, y + point.0),
            Orient::FlippedSouth => (x + point.0, y - point.1),
        }
    }

    pub fn rect(self, x: i64, y: i64, rect: Rect) -> Rect {
        let (x0, y0) = self.place(x, y, (rect.x0, rect.y0));
        let (x1, y1) = self.place(x, y, (rect.x1, rect.y1));
        Rect::new(x0, y0, x1, y1)
    }
}

#[derive(Debug, Clone, Default)]
pub struct Top {
    pub instances: Vec<(String, i64, i64, Orient)>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<(String, Layer, Rect)>,
    pub width: i64,
    pub height: i64,
}

impl Top {
    fn draw(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: net.to_string() });
    }

    /// Joins a metal 3 and a metal 4 shape with as many cuts as their overlap holds.
    fn join(&mut self, lower: Rect, upper: Rect, net: &str) -> Result<()> {
        self.join_on(Layer::Metal3, lower, upper, net)
    }

    /// Joins a shape on `metal` to one on the metal above with as many cuts as their overlap holds.
    fn join_on(&mut self, metal: Layer, lower: Rect, upper: Rect, net: &str) -> Result<()> {
        let (via, _, size, space) = metal.cut();
        let overlap = lower
            .overlap(upper)
            .ok_or_else(|| Error::Design(format!("the two wires of {net} do not cross")))?;
        let cuts = |low: i64, high: i64| -> Vec<i64> {
            for enclosure in [ENCLOSURE, LEAST_ENCLOSURE] {
                let room = high - low - 2 * enclosure;
                if room >= size {
                    let count = (room + space) / (size + space);
                    let span = count * size + (count - 1) * space;
                    let start = snap(low + (high - low - span) / 2);
                    return (0..count).map(|index| start + index * (size + space)).collect();
                }
            }
            Vec::new()
        };
        let (xs, ys) = (cuts(overlap.x0, overlap.x1), cuts(overlap.y0, overlap.y1));
        if xs.is_empty() || ys.is_empty() {
            return Err(Error::Design(format!("the crossing of {net} is too small for a via")));
        }
        for &x in &xs {
            for &y in &ys {
                self.draw(via, Rect::new(x, y, x + size, y + size), net);
            }
        }
        Ok(())
    }

    /// A via stack at a point, from one metal up to another, with a pad on every metal between.
    fn stack(&mut self, from: Layer, to: Layer, x: i64, y: i64, net: &str) -> Result<()> {
        let pad = |half: i64| Rect::new(x - half, y - half, x + half, y + half);
        let mut metal = from;
        while metal != to {
            let (_, above, _, _) = metal.cut();
            let lower = pad(PAD / 2);
            self.draw(metal, lower, net);
            self.draw(above, pad(PAD / 2), net);
            self.join_on(metal, lower, pad(PAD / 2), net)?;
            metal = above;
        }
        Ok(())
    }

    /// A straight wire of `width` along the centre line from one point to another, with square ends.
    fn wire(&mut self, layer: Layer, from: (i64, i64), to: (i64, i64), width: i64, net: &str) -> Rect {
        let half = width / 2;
        let rect = Rect::new(from.0.min(to.0) - half, from.1.min(to.1) - half, from.0.max(to.0) + half, from.1.max(to.1) + half);
        self.draw(layer, rect, net);
        rect
    }

    fn label(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.labels.push((net.to_string(), layer, rect));
    }
}

/// Tracks side by side from `start`, each with its net and width; returns their spans and the
/// first free place after the last one.
fn tracks(start: i64, list: &[(String, i64)]) -> (BTreeMap<String, (i64, i64)>, i64) {
    let mut spans = BTreeMap::new();
    let mut place = start;
    for (net, width) in list {
        spans.insert(net.clone(), (place, place + width));
        place += width + SPACE;
    }
    (spans, place)
}

fn line_names(prefix: &str, count: usize) -> Vec<String> {
    (0..count).map(|line| format!("{prefix}{line}")).collect()
}

/// Places the cells in the switching order and draws the lines of the matrix around them:
/// row lines and supplies on metal 4 tracks beside the rows, column lines on metal 3 tracks
/// below, the bias lines of each row out to the right, and the output buses above.
pub fn matrix(order: &Order, leaf: &Leaf) -> Result<Top> {
    let mut top = Top::default();
    let port = |name: &str| leaf.ports[name].1;

    // left channel: row lines outside, supplies next to the cells
    let mut left: Vec<(String, i64)> = line_names("R", ROWS - 1).into_iter().map(|net| (net, TRACK)).collect();
    left.push(("VSS".into(), SUPPLY));
    left.push(("VDD".into(), SUPPLY));
    let (left_tracks, core_x0) = tracks(EDGE, &left);

    // bottom channel: the tie to VSS outside, column lines next to the cells
    let mut bottom = vec![("VSS".to_string(), SUPPLY)];
    bottom.extend(line_names("C", UNIT_COLUMNS - 1).into_iter().map(|net| (net, TRACK)));
    let (bottom_tracks, core_y0) = tracks(EDGE, &bottom);

    let core_x1 = core_x0 + COLUMNS as i64 * leaf.width;
    let core_y1 = core_y0 + ROWS as i64 * leaf.height;

    // right channel: supplies next to the cells, then the shared bias lines and the clock
    let right: Vec<(String, i64)> =
        [("VSS", SUPPLY), ("VDD", SUPPLY), ("VSC", TRACK), ("VLIM", TRACK), ("CLK", TRACK)]
            .iter()
            .map(|(net, width)| (net.to_string(), *width))
            .collect();
    let (right_tracks, right_end) = tracks(core_x1 + SPACE, &right);
    top.width = right_end + 3 * SPACE;

    // top channel: the two output buses
    let (bus_tracks, bus_end) = tracks(core_y1 + SPACE, &[("IOUT".into(), BUS), ("IOUTB".into(), BUS)]);
    top.height = bus_end - SPACE + EDGE;

    // cells
    for row in 0..ROWS {
        let line = order.row_line(row);
        for column in 0..COLUMNS {
            let cell = match order.column_line(column) {
                None => "bias_cell",
                Some(last) if line == ROWS - 1 && last == UNIT_COLUMNS - 1 => "dummy_cell",
                Some(_) => "unit_cell",
            };
            top.instances.push((cell.into(), core_x0 + column as i64 * leaf.width, core_y0 + row as i64 * leaf.height, Orient::North));
        }
    }

    // vertical tracks
    let vertical = |span: (i64, i64), y0: i64| Rect::new(span.0, y0, span.1, core_y1);
    for (net, &span) in &left_tracks {
        let y0 = if net == "VSS" { EDGE } else { core_y0 };
        top.draw(Layer::Metal4, vertical(span, y0), net);
    }
    for (net, &span) in &right_tracks {
        let y0 = if net == "VSS" { EDGE } else { core_y0 };
        top.draw(Layer::Metal4, vertical(span, y0), net);
    }

    // each row's lines out to their tracks
    for row in 0..ROWS {
        let line = order.row_line(row) as isize;
        let y = core_y0 + row as i64 * leaf.height;
        let stub_left = |top: &mut Top, port_name: &str, net: &str| -> Result<()> {
            let track = left_tracks[net];
            let lines = port(port_name);
            let stub = Rect::new(track.0, y + lines.y0, core_x0 + OVERLAP, y + lines.y1);
            top.draw(Layer::Metal3, stub, net);
            top.join(stub, vertical(track, core_y0), net)
        };
        stub_left(&mut top, "ROW", &row_net(line))?;
        stub_left(&mut top, "ROWP", &row_net(line - 1))?;
        stub_left(&mut top, "VSS", "VSS")?;
        stub_left(&mut top, "VDD", "VDD")?;
        for net in ["VSS", "VDD", "VSC", "VLIM", "CLK"] {
            let track = right_tracks[net];
            let lines = port(net);
            let stub = Rect::new(core_x1 - OVERLAP, y + lines.y0, track.1, y + lines.y1);
            top.draw(Layer::Metal3, stub, net);
            top.join(stub, vertical(track, core_y0), net)?;
        }
        let bias = format!("VBC{line}");
        let lines = port("VBC");
        let stub = Rect::new(core_x1 - OVERLAP, y + lines.y0, top.width - EDGE, y + lines.y1);
        top.draw(Layer::Metal3, stub, &bias);
        top.label(&bias, Layer::Metal3, Rect::new(right_end, stub.y0, stub.x1, stub.y1));
    }

    // column lines down to their tracks, the bias column and the never-driven C(7) to VSS
    for (net, &span) in &bottom_tracks {
        let (x0, x1) = if net == "VSS" {
            (left_tracks["VSS"].0, right_tracks["VSS"].1)
        } else {
            (core_x0, core_x1)
        };
        top.draw(Layer::Metal3, Rect::new(x0, span.0, x1, span.1), net);
    }
    let bottom_track = |net: &str| {
        let span = bottom_tracks[net];
        Rect::new(core_x0, span.0, core_x1, span.1)
    };
    for column in 0..COLUMNS {
        let net = match order.column_line(column) {
            None => "VSS".to_string(),
            Some(line) => column_net(line),
        };
        let lines = port("COL");
        let x = core_x0 + column as i64 * leaf.width;
        let (middle, _) = lines.shifted(x, 0).centre();
        let span = bottom_tracks[&net];
        let stub = Rect::new(middle - TRACK / 2, span.0, middle + TRACK / 2, core_y0 + OVERLAP);
        top.draw(Layer::Metal4, stub, &net);
        top.join(bottom_track(&net), stub, &net)?;
    }
    let tie = Rect::new(left_tracks["VSS"].0, bottom_tracks["VSS"].0, right_tracks["VSS"].1, bottom_tracks["VSS"].1);
    for track in [left_tracks["VSS"], right_tracks["VSS"]] {
        top.join(tie, vertical(track, EDGE), "VSS")?;
    }

    // output lines up to their buses
    let bus_span = |net: &str| bus_tracks[net];
    let bus_x0 = core_x0 + port("IOUT").x0.min(port("IOUTB").x0) - SPACE;
    let bus_x1 = core_x1 - leaf.width + port("IOUT").x1.max(port("IOUTB").x1) + SPACE;
    for net in ["IOUT", "IOUTB"] {
        let (y0, y1) = bus_span(net);
        let bus = Rect::new(bus_x0, y0, bus_x1, y1);
        top.draw(Layer::Metal3, bus, net);
        top.label(net, Layer::Metal3, bus);
        for column in 0..COLUMNS {
            let lines = port(net).shifted(core_x0 + column as i64 * leaf.width, 0);
            let stub = Rect::new(lines.x0, core_y1 - OVERLAP, lines.x1, y1);
            top.draw(Layer::Metal4, stub, net);
            top.join(bus, stub, net)?;
        }
    }

    // port labels on the tracks
    for (net, &span) in &left_tracks {
        if net.starts_with('R') {
            top.label(net, Layer::Metal4, vertical(span, core_y0));
        }
    }
    for (net, &span) in &right_tracks {
        let y0 = if net == "VSS" { EDGE } else { core_y0 };
        top.label(net, Layer::Metal4, vertical(span, y0));
    }
    for (net, _) in &bottom_tracks {
        if net.starts_with('C') {
            top.label(net, Layer::Metal3, bottom_track(net));
        }
    }
    Ok(top)
}

// the block

/// The parts of dac6 as the tiler needs them, each with its port lines in its own coordinates.
pub struct Parts<'a> {
    pub matrix: &'a Leaf,
    pub matrix_top: &'a Top,
    pub reference: &'a Leaf,
    pub decoder: &'a Leaf,
}

const TRACK_PITCH: i64 = 800;
const SPINE: (i64, i64) = (200, 600);

fn port<'a>(leaf: &'a Leaf, block: &str, name: &str) -> Result<&'a (Layer, Rect)> {
    leaf.ports.get(name).ok_or_else(|| Error::Design(format!("{block} has no port {name}")))
}

fn centre_y(rect: Rect) -> i64 {
    rect.centre().1
}

fn centre_x(rect: Rect) -> i64 {
    rect.centre().0
}

/// The first place from `low` upwards, in steps of the grid, where a wire of `width` keeps the
/// metal's spacing from every shape of `layer` that reaches into the band from `y0` to `y1`.
fn free_column(shapes: &[Shape], layer: Layer, y0: i64, y1: i64, low: i64, high: i64, width: i64) -> Result<i64> {
    let busy: Vec<Rect> = shapes
        .iter()
        .filter(|shape| shape.layer == layer && shape.rect.y1 > y0 && shape.rect.y0 < y1)
        .map(|shape| shape.rect)
        .collect();
    let mut x = low + width / 2;
    while x + width / 2 <= high {
        let (left, right) = (x - width / 2 - 300, x + width / 2 + 300);
        if busy.iter().all(|rect| rect.x1 <= left || rect.x0 >= right) {
            return Ok(x);
        }
        x += 50;
    }
    Err(Error::Design(format!("no free place for a wire on {layer:?} between {low} and {high}")))
}

/// The strip floorplan: the matrix with its column decoder below and its row decoder above, the
/// reference turned on its side along the right edge with its mirror outputs facing the matrix,
/// the supply buses along the bottom, and the ports labelled on the wires that reach the edges.
pub fn dac6(parts: &Parts) -> Result<Top> {
    let mut top = Top::default();
    let (matrix, reference, decoder) = (parts.matrix, parts.reference, parts.decoder);

    // placement
    let bus_vss = (200, 1700);
    let bus_vdd = (2100, 3600);
    let matrix_x = SPINE.1 + 700;
    let column_x = matrix_x + 10000;
    let column_y = bus_vdd.1 + 400 + decoder.height;
    let matrix_y = column_y + 400;
    let matrix_top = matrix_y + matrix.height;
    let channel_y = matrix_top + 600;
    let row_x = matrix_x + 8000;
    let row_y = channel_y + 8 * 800 + 200;
    let reference_y = bus_vdd.1 + 400;
    let tracks_x = matrix_x + matrix.width + 300;
    let reference_x = tracks_x + 400 + 7 * TRACK_PITCH + 300 + reference.height;
    top.width = reference_x + 200;
    top.height = (reference_y + reference.width).max(row_y + decoder.height) + 200;
    top.instances.push(("matrix".into(), matrix_x, matrix_y, Orient::North));
    top.instances.push(("therm3".into(), column_x, column_y, Orient::FlippedSouth));
    top.instances.push(("therm3".into(), row_x, row_y, Orient::North));
    top.instances.push(("reference".into(), reference_x, reference_y, Orient::West));
    let in_matrix = |name: &str| -> Result<Rect> { Ok(port(matrix, "matrix", name)?.1.shifted(matrix_x, matrix_y)) };
    let in_columns = |name: &str| -> Result<Rect> {
        Ok(Orient::FlippedSouth.rect(column_x, column_y, port(decoder, "therm3", name)?.1))
    };
    let in_rows = |name: &str| -> Result<Rect> { Ok(port(decoder, "therm3", name)?.1.shifted(row_x, row_y)) };
    let in_reference = |name: &str| -> Result<Rect> {
        Ok(Orient::West.rect(reference_x, reference_y, port(reference, "reference", name)?.1))
    };

    // supply buses along the bottom, clear of the reference's input pins
    let bus_end = in_reference("TRIM0")?.x0 - 900;
    let vss_bus = Rect::new(SPINE.0, bus_vss.0, bus_end, bus_vss.1);
    let vdd_bus = Rect::new(SPINE.0, bus_vdd.0, bus_end, bus_vdd.1);
    top.draw(Layer::Metal3, vss_bus, "VSS");
    top.draw(Layer::Metal3, vdd_bus, "VDD");
    top.label("VDD", Layer::Metal3, Rect::new(SPINE.0, bus_vdd.0, SPINE.0 + 2000, bus_vdd.1));

    // the VSS port is the bus's right end, beside VREF, where the trim string's return (VSSR) comes
    // down from the reference on metal 4 across the reference's inputs; no other current shares
    // that line, so the string's base is held at the port against which VREF is applied
    let port_vss = Rect::new(bus_end - 2000, bus_vss.0, bus_end, bus_vss.1);
    let string_return = in_reference("VSSR")?;
    let down = Rect::new(string_return.x0, bus_vss.0, string_return.x1, string_return.y0 + OVERLAP);
    let across = Rect::new(port_vss.x0, bus_vss.0, string_return.x1, bus_vss.1);
    top.draw(Layer::Metal4, down, "VSS");
    top.draw(Layer::Metal4, across, "VSS");
    top.join(port_vss, across, "VSS")?;
    top.label("VSS", Layer::Metal3, port_vss);

    // the matrix's supply straps down to the buses and up to the row decoder
    let matrix_vss = in_matrix("VSS")?;
    let matrix_vdd = in_matrix("VDD")?;
    for (strap, bus) in [(matrix_vss, vss_bus), (matrix_vdd, vdd_bus)] {
        let net = if bus == vss_bus { "VSS" } else { "VDD" };
        let down = Rect::new(strap.x0, bus.y0, strap.x1, strap.y0 + OVERLAP);
        top.draw(Layer::Metal4, down, net);
        top.join(bus, down, net)?;
    }

    // decoder supplies: rails carried past the decoders' right ends
    for (net, rail) in [("VDD", in_columns("VDD")?), ("VSS", in_columns("VSS")?)] {
        let x = rail.x1 + if net == "VDD" { 1100 } else { 2100 };
        let bus = if net == "VDD" { vdd_bus } else { vss_bus };
        let y = centre_y(rail);
        top.draw(Layer::Metal1, Rect::new(rail.x1 - OVERLAP, rail.y0, x + PAD / 2, rail.y1), net);
        top.stack(Layer::Metal1, Layer::Metal2, x, y, net)?;
        top.wire(Layer::Metal2, (x, y), (x, centre_y(bus)), 300, net);
        top.stack(Layer::Metal2, Layer::Metal3, x, centre_y(bus), net)?;
    }
    for (net, rail, strap) in [("VSS", in_rows("VSS")?, matrix_vss), ("VDD", in_rows("VDD")?, matrix_vdd)] {
        let (x, y) = (centre_x(strap), centre_y(rail));
        top.draw(Layer::Metal1, Rect::new(rail.x1 - OVERLAP, rail.y0, x + PAD / 2, rail.y1), net);
        top.stack(Layer::Metal1, Layer::Metal4, x, y, net)?;
        top.draw(Layer::Metal4, Rect::new(strap.x0, strap.y1 - OVERLAP, strap.x1, y + PAD / 2), net);
    }

    // reference supplies: the ring leaves through its side, the vdd rail on met2 past the ring
    let ring = Orient::West.place(reference_x, reference_y, (400, 50000));
    top.wire(Layer::Metal1, ring, (ring.0, centre_y(vss_bus)), 400, "VSS");
    top.stack(Layer::Metal1, Layer::Metal3, ring.0, centre_y(vss_bus), "VSS")?;
    let rail = Orient::West.place(reference_x, reference_y, (2000, 38900));
    top.stack(Layer::Metal1, Layer::Metal2, rail.0, rail.1, "VDD")?;
    top.wire(Layer::Metal2, rail, (rail.0, centre_y(vdd_bus)), 300, "VDD");
    top.stack(Layer::Metal2, Layer::Metal3, rail.0, centre_y(vdd_bus), "VDD")?;

    // reference inputs straight down to the bottom edge
    for name in ["VREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3"] {
        let pin = in_reference(name)?;
        let stub = Rect::new(pin.x0, SPINE.0, pin.x1, pin.y0 + OVERLAP);
        top.draw(Layer::Metal3, stub, name);
        top.label(name, Layer::Metal3, Rect::new(pin.x0, SPINE.0, pin.x1, SPINE.0 + 1000));
    }

    // mirror outputs across the channel to the rows' bias lines
    for line in 0..ROWS {
        let net = format!("VBC{line}");
        let pin = in_reference(&format!("IB{line}"))?;
        let stub = in_matrix(&net)?;
        let x = tracks_x + 200 + line as i64 * TRACK_PITCH;
        let (from, to) = (centre_y(pin), centre_y(stub));
        top.draw(Layer::Metal2, Rect::new(x - PAD / 2, pin.y0, pin.x1 - OVERLAP, pin.y1), &net);
        top.stack(Layer::Metal2, Layer::Metal4, x, from, &net)?;
        top.wire(Layer::Metal4, (x, from), (x, to), 400, &net);
        top.stack(Layer::Metal3, Layer::Metal4, x, to, &net)?;
        top.draw(Layer::Metal3, Rect::new(stub.x1 - 600, stub.y0, x, stub.y1), &net);
    }

    // the shared bias lines over the matrix's right channel, down onto its tracks
    for name in ["VSC", "VLIM"] {
        let pin = in_reference(name)?;
        let track = in_matrix(name)?;
        let (x, y) = (centre_x(track), centre_y(pin));
        top.draw(Layer::Metal2, Rect::new(x - PAD / 2, pin.y0, pin.x1 - OVERLAP, pin.y1), name);
        top.stack(Layer::Metal2, Layer::Metal4, x, y, name)?;
        top.draw(Layer::Metal4, Rect::new(track.x0, track.y1 - OVERLAP, track.x1, y), name);
    }

    // the channel above the matrix: row lines from the row decoder, then the clock
    let channel = |index: i64| (channel_y + index * 800, channel_y + index * 800 + 400);
    for line in 0..ROWS - 1 {
        let net = format!("R{line}");
        let output = in_rows(&format!("T{}", line + 1))?;
        let track = in_matrix(&net)?;
        let (y0, y1) = channel(line as i64);
        let y = (y0 + y1) / 2;
        let x = centre_x(output);
        top.draw(Layer::Metal2, Rect::new(output.x0, y - PAD / 2, output.x1, output.y0 + OVERLAP), &net);
        top.stack(Layer::Metal2, Layer::Metal3, x, y, &net)?;
        top.draw(Layer::Metal3, Rect::new(centre_x(track), y0, x, y1), &net);
        top.stack(Layer::Metal3, Layer::Metal4, centre_x(track), y, &net)?;
        top.draw(Layer::Metal4, Rect::new(track.x0, track.y1 - OVERLAP, track.x1, y), &net);
    }

    // column lines straight up from the column decoder
    for line in 0..ROWS - 1 {
        let net = format!("C{line}");
        let output = in_columns(&format!("T{}", line + 1))?;
        let track = in_matrix(&net)?;
        let (x, y) = (centre_x(output), centre_y(track));
        top.draw(Layer::Metal2, Rect::new(output.x0, output.y1 - OVERLAP, output.x1, y), &net);
        top.stack(Layer::Metal2, Layer::Metal3, x, y, &net)?;
    }

    // clock: a spine up the left edge to both decoders and, over the channel, to the matrix
    let (clock0, clock1) = channel(7);
    let column_clock = in_columns("CLK")?;
    let row_clock = in_rows("CLK")?;
    let spine = Rect::new(SPINE.0, column_clock.y0, SPINE.1, row_clock.y1);
    top.draw(Layer::Metal4, spine, "CLK");
    top.label("CLK", Layer::Metal4, spine);
    for pin in [column_clock, row_clock] {
        let stub = Rect::new(SPINE.0, pin.y0, pin.x0 + OVERLAP, pin.y1);
        top.draw(Layer::Metal3, stub, "CLK");
        top.join(stub, spine, "CLK")?;
    }
    let matrix_clock = in_matrix("CLK")?;
    let over = Rect::new(SPINE.0, clock0, matrix_clock.x1, clock1);
    top.draw(Layer::Metal3, over, "CLK");
    top.join(over, spine, "CLK")?;
    let riser = Rect::new(matrix_clock.x0, matrix_clock.y1 - OVERLAP, matrix_clock.x1, clock1);
    top.draw(Layer::Metal4, riser, "CLK");
    top.join(over, riser, "CLK")?;

    // code inputs from the left edge
    for (pins, first) in [(&in_columns as &dyn Fn(&str) -> Result<Rect>, 0), (&in_rows, 3)] {
        for bit in 0..3 {
            let net = format!("D{}", first + bit);
            let pin = pins(&format!("B{bit}"))?;
            let stub = Rect::new(SPINE.0, pin.y0, pin.x0 + OVERLAP, pin.y1);
            top.draw(Layer::Metal3, stub, &net);
            top.label(&net, Layer::Metal3, Rect::new(SPINE.0, pin.y0, SPINE.0 + 1000, pin.y1));
        }
    }

    // outputs up through the channel to the top edge, clear of the matrix's own output lines
    let decoder_end = row_x + decoder.width;
    for name in ["IOUT", "IOUTB"] {
        let bus = in_matrix(name)?;
        let matrix_shapes: Vec<Shape> = parts
            .matrix_top
            .shapes
            .iter()
            .map(|shape| Shape { rect: shape.rect.shifted(matrix_x, matrix_y), ..shape.clone() })
            .chain(top.shapes.iter().cloned())
            .collect();
        let x = free_column(&matrix_shapes, Layer::Metal4, bus.y0, top.height, decoder_end + 600, bus.x1 - 400, 500)?;
        let exit = Rect::new(x - 250, bus.y0, x + 250, top.height - EDGE);
        top.draw(Layer::Metal4, exit, name);
        top.join(bus, exit, name)?;
        top.label(name, Layer::Metal4, Rect::new(exit.x0, exit.y1 - 1000, exit.x1, exit.y1));
    }
    Ok(top)
}

// GDS

fn boundary(layer: (i16, i16), rect: Rect) -> GdsElement {
    let corner = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            corner(rect.x0, rect.y0),
            corner(rect.x1, rect.y0),
            corner(rect.x1, rect.y1),
            corner(rect.x0, rect.y1),
            corner(rect.x0, rect.y0),
        ],
        ..Default::default()
    })
}

/// Magic writes a kit device's elements in no fixed order, so equal cells are compared as sets.
fn same_elements(one: &GdsStruct, other: &GdsStruct) -> bool {
    let sorted = |cell: &GdsStruct| {
        let mut elements: Vec<String> = cell.elems.iter().map(|element| format!("{element:?}")).collect();
        elements.sort();
        elements
    };
    sorted(one) == sorted(other)
}

/// The matrix and every structure of the leaf libraries, which must agree where names repeat.
pub fn library(name: &str, top: &Top, leaves: &[GdsLibrary]) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new(name);
    library.units = leaves[0].units.clone();
    for leaf in leaves {
        if leaf.units != library.units {
            return Err(Error::Parse("the leaf GDS files use different units".into()));
        }
        for cell in &leaf.structs {
            match library.structs.iter().find(|own| own.name == cell.name) {
                Some(own) if same_elements(own, cell) => {}
                Some(_) => {
                    return Err(Error::Design(format!("two leaf files hold different cells named {}", cell.name)))
                }
                None => library.structs.push(cell.clone()),
            }
        }
    }
    let mut cell = GdsStruct::new(name);
    for (name, x, y, orient) in &top.instances {
        let strans = match orient {
            Orient::North => None,
            Orient::West => Some(GdsStrans { angle: Some(90.0), ..Default::default() }),
            Orient::FlippedSouth => Some(GdsStrans { reflected: true, ..Default::default() }),
        };
        cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: name.clone(),
            xy: GdsPoint::new(*x as i32, *y as i32),
            strans,
            ..Default::default()
        }));
    }
    for shape in &top.shapes {
        cell.elems.push(boundary(shape.layer.gds(), shape.rect));
    }
    for (net, layer, rect) in &top.labels {
        let (x, y) = rect.centre();
        cell.elems.push(boundary((layer.gds().0, layer.pin()), *rect));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: net.clone(),
            layer: layer.label().0,
            texttype: layer.label().1,
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }
    cell.elems.push(boundary((235, 4), Rect::new(0, 0, top.width, top.height)));
    library.structs.push(cell);

    // the leaves' own stamps, so that the same inputs give the same file
    let stamp = leaves[0].dates.modified.clone();
    library.set_all_dates(stamp);
    Ok(library)
}

// LEF

fn microns(value: i64) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn lef_rect(layer: &str, rects: Vec<Rect>) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects
            .into_iter()
            .map(|rect| {
                LefGeometry::Shape(LefShape::Rect(
                    LefPoint::new(microns(rect.x0), microns(rect.y0)),
                    LefPoint::new(microns(rect.x1), microns(rect.y1)),
                ))
            })
            .collect(),
        ..Default::default()
    }
}

/// A block macro: every top-level wire of a port as a pin shape of its net, the placed blocks and
/// the inner wires under obstructions.
pub fn lef(name: &str, top: &Top, ports: &[String], blocks: &[Rect]) -> Result<LefLibrary> {
    let mut pins = Vec::new();
    for net in ports {
        let mut layers = Vec::new();
        for layer in METALS {
            let rects: Vec<Rect> =
                top.shapes.iter().filter(|shape| shape.layer == layer && &shape.net == net).map(|shape| shape.rect).collect();
            if !rects.is_empty() {
                layers.push(lef_rect(layer.lef(), rects));
            }
        }
        if layers.is_empty() {
            return Err(Error::Design(format!("port {net} has no wire in the top cell")));
        }
        let (direction, use_) = match net.as_str() {
            "VDD" => (LefPinDirection::Inout, LefPinUse::Power),
            "VSS" => (LefPinDirection::Inout, LefPinUse::Ground),
            "IOUT" | "IOUTB" => (LefPinDirection::Output { tristate: false }, LefPinUse::Analog),
            "CLK" => (LefPinDirection::Input, LefPinUse::Clock),
            net if net.starts_with('R') || net.starts_with('C') => (LefPinDirection::Input, LefPinUse::Signal),
            _ => (LefPinDirection::Input, LefPinUse::Analog),
        };
        pins.push(LefPin {
            name: net.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }
    let mut block = LefMacro::new(name);
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(microns(0), microns(0)));
    block.size = Some((microns(top.width), microns(top.height)));
    block.pins = pins;
    let mut obstructions: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for layer in ["li1", "met1", "met2", "met3", "met4"] {
        obstructions.insert(layer, blocks.to_vec());
    }
    for shape in top.shapes.iter().filter(|shape| METALS.contains(&shape.layer) && !ports.contains(&shape.net)) {
        obstructions.entry(shape.layer.lef()).or_default().push(shape.rect);
    }
    block.obs = obstructions.into_iter().map(|(layer, rects)| lef_rect(layer, rects)).collect();
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    Ok(library)
}

fn core(top: &Top, leaf: &Leaf) -> Rect {
    let x0 = top.instances.iter().map(|(_, x, _, _)| *x).min().unwrap_or(0);
    let y0 = top.instances.iter().map(|(_, _, y, _)| *y).min().unwrap_or(0);
    let x1 = top.instances.iter().map(|(_, x, _, _)| *x).max().unwrap_or(0) + leaf.width;
    let y1 = top.instances.iter().map(|(_, _, y, _)| *y).max().unwrap_or(0) + leaf.height;
    Rect::new(x0, y0, x1, y1)
}

fn open(path: &Path) -> Result<GdsLibrary> {
    GdsLibrary::open(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))
}

fn save(library: &GdsLibrary, path: &Path) -> Result<()> {
    make_parent(path)?;
    library.save(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))
}

fn save_lef(library: &LefLibrary, path: &Path) -> Result<()> {
    make_parent(path)?;
    library.save(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))
}

/// Writes the matrix and then dac6 around it; dac6.gds and dac6.lef go beside the matrix's files.
pub fn run(args: &[String]) -> Result<()> {
    let paths = path_options(
        args,
        &[
            ("--order", "design/order.toml"),
            ("--cells", "build/gds"),
            ("--out", "build/gds/matrix.gds"),
            ("--lef", "build/lef/matrix.lef"),
        ],
    )?;
    let (order_path, cells, out, lef_path) = (&paths[0], &paths[1], &paths[2], &paths[3]);
    let order = Order::read(order_path)?;
    let mut libraries = Vec::new();
    let mut leaves = Vec::new();
    for name in LEAVES {
        let library = open(&cells.join(format!("{name}.gds")))?;
        leaves.push(read_leaf(&library, name)?);
        libraries.push(library);
    }
    check_leaves(&leaves)?;
    let matrix_top = matrix(&order, &leaves[0])?;
    let matrix_library = library("matrix", &matrix_top, &libraries)?;
    save(&matrix_library, out)?;
    save_lef(&lef("matrix", &matrix_top, &matrix_ports(), &[core(&matrix_top, &leaves[0])])?, lef_path)?;

    let reference_library = open(&cells.join("reference.gds"))?;
    let decoder_library = open(&cells.join("therm3.gds"))?;
    let matrix_leaf = read_leaf(&matrix_library, "matrix")?;
    let reference = read_leaf(&reference_library, "reference")?;
    let decoder = read_leaf(&decoder_library, "therm3")?;
    let parts = Parts { matrix: &matrix_leaf, matrix_top: &matrix_top, reference: &reference, decoder: &decoder };
    let top = dac6(&parts)?;
    let blocks: Vec<Rect> = top
        .instances
        .iter()
        .map(|(name, x, y, orient)| {
            let size = match name.as_str() {
                "matrix" => &matrix_leaf,
                "reference" => &reference,
                _ => &decoder,
            };
            orient.rect(*x, *y, Rect::new(0, 0, size.width, size.height))
        })
        .collect();
    let block_library = library("dac6", &top, &[matrix_library, reference_library, decoder_library])?;
    save(&block_library, &out.with_file_name("dac6.gds"))?;
    save_lef(&lef("dac6", &top, &dac6_ports(), &blocks)?, &lef_path.with_file_name("dac6.lef"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::order::BIAS_COLUMN;
    use std::fs;

    fn leaf() -> Leaf {
        let mut ports = BTreeMap::new();
        let rows = [
            ("VSS", 150, 1030),
            ("VBN", 1330, 1670),
            ("VBC", 1970, 2310),
            ("VSC", 9730, 10070),
            ("VLIM", 11755, 12095),
            ("ROW", 17390, 17730),
            ("ROWP", 18030, 18370),
            ("CLK", 18670, 19010),
            ("VDD", 22100, 23000),
        ];
        for (name, y0, y1) in rows {
            ports.insert(name.to_string(), (Layer::Metal3, Rect::new(0, y0, 16000, y1)));
        }
        for (name, x0, x1) in [("COL", 7850, 8150), ("IOUT", 5200, 5700), ("IOUTB", 10300, 10800)] {
            ports.insert(name.to_string(), (Layer::Metal4, Rect::new(x0, 0, x1, 23400)));
        }
        Leaf { width: 16000, height: 23400, ports }
    }

    fn order() -> Order {
        Order { rows: vec![3, 4, 2, 5, 1, 6, 0, 7], columns: vec![3, 4, 2, 5, 1, 6, 0, 7] }
    }

    #[test]
    fn a_line_runs_on_through_its_via_pads() {
        let pieces = [Rect::new(7850, 0, 8150, 19335), Rect::new(7835, 19335, 8165, 19665), Rect::new(7850, 19665, 8150, 23400)];
        assert_eq!(line_through(&pieces, pieces[2]), Rect::new(7850, 0, 8150, 23400));
        assert_eq!(line_through(&pieces, pieces[0]), Rect::new(7850, 0, 8150, 23400));
        let across = [Rect::new(0, 100, 6000, 400), Rect::new(6000, 50, 7000, 450), Rect::new(7000, 100, 16000, 400)];
        assert_eq!(line_through(&across, across[0]), Rect::new(0, 100, 16000, 400));
        let narrow = [Rect::new(0, 100, 6000, 400), Rect::new(6000, 150, 7000, 350)];
        assert_eq!(line_through(&narrow, narrow[0]), Rect::new(0, 100, 6000, 400));
    }

    #[test]
    fn leaves_must_abut() {
        let good = leaf();
        assert!(check_leaves(&[good.clone(), good.clone(), good.clone()]).is_ok());
        let mut moved = good.clone();
        moved.ports.insert("VBN".into(), (Layer::Metal3, Rect::new(0, 1340, 16000, 1680)));
        assert!(check_leaves(&[good.clone(), moved.clone(), good.clone()]).is_err());
        assert!(check_leaves(&[moved.clone(), good.clone(), good.clone()]).is_err());
        let mut taller = good.clone();
        taller.height = 23600;
        assert!(check_leaves(&[good.clone(), good.clone(), taller]).is_err());
        let mut short = good.clone();
        short.ports.insert("CLK".into(), (Layer::Metal3, Rect::new(200, 18670, 16000, 19010)));
        assert!(check_leaves(&[short.clone(), short.clone(), short]).is_err());
        let mut missing = good.clone();
        missing.ports.remove("IOUTB");
        assert!(check_leaves(&[missing.clone(), missing.clone(), missing]).is_err());
    }

    #[test]
    fn vias_fill_the_crossing_or_fail() {
        let count = |lower: Rect, upper: Rect| {
            let mut top = Top::default();
            top.join(lower, upper, "N").map(|_| top.shapes.len())
        };
        assert_eq!(count(Rect::new(0, 0, 5000, 340), Rect::new(1000, -5000, 1400, 5000)).unwrap(), 1);
        assert_eq!(count(Rect::new(0, 0, 5000, 900), Rect::new(1000, -5000, 2000, 5000)).unwrap(), 4);
        assert_eq!(count(Rect::new(0, 0, 5000, 2000), Rect::new(1000, -5000, 1500, 5000)).unwrap(), 5);
        assert!(count(Rect::new(0, 0, 5000, 300), Rect::new(1000, -5000, 1400, 5000)).is_err());
        assert!(count(Rect::new(0, 0, 5000, 340), Rect::new(6000, -5000, 6400, 5000)).is_err());
    }

    #[test]
    fn cells_follow_the_order() {
        let order = order();
        let top = matrix(&order, &leaf()).unwrap();
        assert_eq!(top.instances.len(), ROWS * COLUMNS);
        let x0 = top.instances.iter().map(|(_, x, _, _)| *x).min().unwrap();
        let y0 = top.instances.iter().map(|(_, _, y, _)| *y).min().unwrap();
        for (cell, x, y, _) in &top.instances {
            let (column, row) = (((x - x0) / 16000) as usize, ((y - y0) / 23400) as usize);
            let expected = if column == BIAS_COLUMN {
                "bias_cell"
            } else if row == order.rows[7] && order.column_line(column) == Some(7) {
                "dummy_cell"
            } else {
                "unit_cell"
            };
            assert_eq!(cell, expected, "row {row} column {column}");
        }
        assert_eq!(top.instances.iter().filter(|(cell, _, _, _)| cell == "dummy_cell").count(), 1);
    }

    /// Every via joins shapes of its own net only, and shapes of two nets on one metal keep the
    /// metal's spacing, so the tagged nets are the drawn ones.
    fn nets_apart(top: &Top) {
        let on = |layer: Layer| top.shapes.iter().filter(move |shape| shape.layer == layer);
        for metal in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
            let (via, above, _, _) = metal.cut();
            for cut in on(via) {
                for layer in [metal, above] {
                    let touched: Vec<&Shape> = on(layer).filter(|shape| shape.rect.overlap(cut.rect).is_some()).collect();
                    assert!(!touched.is_empty(), "a {via:?} of {} lands on no {layer:?}", cut.net);
                    assert!(touched.iter().all(|shape| shape.net == cut.net), "a {via:?} of {} touches another net", cut.net);
                }
            }
        }
        for (layer, space) in [(Layer::Metal1, 140), (Layer::Metal2, 140), (Layer::Metal3, 300), (Layer::Metal4, 300)] {
            let shapes: Vec<&Shape> = on(layer).collect();
            for (index, one) in shapes.iter().enumerate() {
                for other in &shapes[index + 1..] {
                    if one.net != other.net {
                        let grown = Rect::new(one.rect.x0 - space, one.rect.y0 - space, one.rect.x1 + space, one.rect.y1 + space);
                        assert!(grown.overlap(other.rect).is_none(), "{} and {} too close on {layer:?}", one.net, other.net);
                    }
                }
            }
        }
    }

    #[test]
    fn nets_are_apart_and_vias_join_their_own_net() {
        nets_apart(&matrix(&order(), &leaf()).unwrap());
    }

    /// The reference and the decoder with the port lines that their scripts draw.
    fn blocks() -> (Leaf, Leaf) {
        let mut reference = Leaf { width: 259800, height: 58200, ports: BTreeMap::new() };
        for (line, x) in [(0, 149500), (1, 86500), (2, 191500), (3, 44500), (4, 212500), (5, 65500), (6, 170500), (7, 107500)] {
            reference.ports.insert(format!("IB{line}"), (Layer::Metal2, Rect::new(x - 140, 57230, x + 140, 58200)));
        }
        reference.ports.insert("VSC".into(), (Layer::Metal2, Rect::new(256460, 57610, 256740, 58200)));
        reference.ports.insert("VLIM".into(), (Layer::Metal2, Rect::new(257860, 57610, 258140, 58200)));
        for (name, y) in [("VREF", 21400), ("TRIM0", 35400), ("TRIM1", 32600), ("TRIM2", 29800), ("TRIM3", 24200)] {
            reference.ports.insert(name.into(), (Layer::Metal3, Rect::new(0, y - 150, 1310, y + 150)));
        }
        reference.ports.insert("VDD".into(), (Layer::Metal1, Rect::new(1000, 38600, 258800, 39200)));
        reference.ports.insert("VSS".into(), (Layer::Metal1, Rect::new(100, 300, 259700, 700)));
        reference.ports.insert("VSSR".into(), (Layer::Metal4, Rect::new(0, 250, 600, 1250)));
        let mut decoder = Leaf { width: 124400, height: 5760, ports: BTreeMap::new() };
        for (line, x) in [(1, 26000), (2, 42800), (3, 59600), (4, 73600), (5, 90400), (6, 107200), (7, 124000)] {
            decoder.ports.insert(format!("T{line}"), (Layer::Metal2, Rect::new(x - 140, 0, x + 140, 1195)));
        }
        for (name, y0, y1, x1) in [("CLK", 2275, 2605, 111400), ("B0", 1645, 1975, 8600), ("B1", 1015, 1345, 7800), ("B2", 385, 715, 63400)] {
            decoder.ports.insert(name.into(), (Layer::Metal3, Rect::new(0, y0, x1, y1)));
        }
        decoder.ports.insert("VDD".into(), (Layer::Metal1, Rect::new(0, 5280, 124400, 5760)));
        decoder.ports.insert("VSS".into(), (Layer::Metal1, Rect::new(0, 0, 124400, 480)));
        (reference, decoder)
    }

    fn matrix_leaf(top: &Top) -> Leaf {
        let ports = top.labels.iter().map(|(net, layer, rect)| (net.clone(), (*layer, *rect))).collect();
        Leaf { width: top.width, height: top.height, ports }
    }

    /// dac6 tiled from the test's matrix, reference and decoder.
    fn block_of_blocks() -> Top {
        let matrix_top = matrix(&order(), &leaf()).unwrap();
        let matrix = matrix_leaf(&matrix_top);
        let (reference, decoder) = blocks();
        dac6(&Parts { matrix: &matrix, matrix_top: &matrix_top, reference: &reference, decoder: &decoder }).unwrap()
    }

    #[test]
    fn the_block_keeps_its_nets_apart_and_labels_every_port() {
        let matrix_top = matrix(&order(), &leaf()).unwrap();
        let matrix = matrix_leaf(&matrix_top);
        let (reference, decoder) = blocks();
        let top = dac6(&Parts { matrix: &matrix, matrix_top: &matrix_top, reference: &reference, decoder: &decoder }).unwrap();
        let (_, x, y, _) = top.instances.iter().find(|(name, _, _, _)| name == "matrix").unwrap().clone();
        let mut both = top.clone();
        both.shapes.extend(matrix_top.shapes.iter().map(|shape| Shape { rect: shape.rect.shifted(x, y), ..shape.clone() }));
        nets_apart(&both);
        let labelled: Vec<&String> = top.labels.iter().map(|(net, _, _)| net).collect();
        for port in dac6_ports() {
            assert_eq!(labelled.iter().filter(|net| ***net == port).count(), 1, "{port} labelled once");
        }
        assert!(top.width * top.height < 60_000_000_000, "the box is over the area row");
        let mut missing = reference.clone();
        missing.ports.remove("IB3");
        assert!(dac6(&Parts { matrix: &matrix, matrix_top: &matrix_top, reference: &missing, decoder: &decoder }).is_err());
        let mut missing = reference.clone();
        missing.ports.remove("VSSR");
        assert!(dac6(&Parts { matrix: &matrix, matrix_top: &matrix_top, reference: &missing, decoder: &decoder }).is_err());
    }

    /// The trim string's return comes down from the reference on metal 4 alone and lands on the
    /// supply bus under the VSS port's label, with cuts only there.
    #[test]
    fn the_string_returns_to_the_vss_port() {
        let (reference, _) = blocks();
        let top = block_of_blocks();
        let (_, x, y, orient) = top.instances.iter().find(|(name, _, _, _)| name == "reference").unwrap().clone();
        let pin = orient.rect(x, y, reference.ports["VSSR"].1);
        let port = top.labels.iter().find(|(net, _, _)| net == "VSS").unwrap().2;
        let metal4: Vec<Rect> =
            top.shapes.iter().filter(|shape| shape.layer == Layer::Metal4 && shape.net == "VSS").map(|shape| shape.rect).collect();
        let down = metal4.iter().find(|rect| rect.overlap(pin).is_some()).expect("a metal 4 line leaves the pin");
        let across = metal4.iter().find(|rect| rect.overlap(*down).is_some() && rect.overlap(port).is_some()).expect("it reaches the port");
        let cuts: Vec<Rect> = top
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Via3 && shape.net == "VSS" && (shape.rect.overlap(*down).is_some() || shape.rect.overlap(*across).is_some()))
            .map(|shape| shape.rect)
            .collect();
        assert!(!cuts.is_empty());
        assert!(cuts.iter().all(|cut| cut.x0 >= port.x0 && cut.x1 <= port.x1 && cut.y0 >= port.y0 && cut.y1 <= port.y1));
    }

    #[test]
    fn every_row_reaches_its_own_lines() {
        let order = order();
        let leaf = leaf();
        let top = matrix(&order, &leaf).unwrap();
        let y0 = top.instances.iter().map(|(_, _, y, _)| *y).min().unwrap();
        for row in 0..ROWS {
            let line = order.row_line(row) as isize;
            for (port, net) in [("ROW", row_net(line)), ("ROWP", row_net(line - 1))] {
                let band = leaf.ports[port].1;
                let joined = top.shapes.iter().any(|shape| {
                    shape.layer == Layer::Via3
                        && shape.net == net
                        && shape.rect.y0 >= y0 + row as i64 * 23400 + band.y0
                        && shape.rect.y1 <= y0 + row as i64 * 23400 + band.y1
                });
                assert!(joined, "row {row} {port} does not reach {net}");
            }
        }
    }

    #[test]
    fn every_port_has_a_pin() {
        let top = matrix(&order(), &leaf()).unwrap();
        let ports = matrix_ports();
        let macros = lef("matrix", &top, &ports, &[Rect::new(0, 0, 1000, 1000)]).unwrap();
        assert_eq!(macros.macros[0].pins.len(), ports.len());
        let labelled: Vec<&String> = top.labels.iter().map(|(net, _, _)| net).collect();
        for port in &ports {
            assert_eq!(labelled.iter().filter(|net| **net == port).count(), 1, "{port} labelled once");
        }
        let mut more = ports.clone();
        more.push("SPARE".into());
        assert!(lef("matrix", &top, &more, &[Rect::new(0, 0, 1000, 1000)]).is_err());
    }

    #[test]
    fn missing_or_garbled_leaves_fail() {
        let folder = std::env::temp_dir().join(format!("bigsteer_tile_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let args = |out: &str| {
            vec![
                "--cells".to_string(),
                folder.display().to_string(),
                "--out".to_string(),
                folder.join(out).display().to_string(),
                "--lef".to_string(),
                folder.join("matrix.lef").display().to_string(),
            ]
        };
        assert!(run(&args("matrix.gds")).is_err());
        for name in LEAVES {
            fs::write(folder.join(format!("{name}.gds")), b"not a gds file").unwrap();
        }
        assert!(run(&args("matrix.gds")).is_err());
        assert!(!folder.join("matrix.gds").exists());
        fs::remove_dir_all(&folder).unwrap();
    }
}
