use crate::error::{Error, Result};
use crate::order::{column_net, matrix_ports, row_net, Order, COLUMNS, ROWS, UNIT_COLUMNS};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};
use crate::files::{make_parent, path_options};
use std::collections::BTreeMap;

// lengths in nm, the GDS database unit
const GRID: i64 = 5;
const SPACE: i64 = 400;
const EDGE: i64 = 200;
const OVERLAP: i64 = 200;
const TRACK: i64 = 400;
const SUPPLY: i64 = 1000;
const BUS: i64 = 2000;
const CUT: i64 = 200;
const CUT_SPACE: i64 = 200;
const ENCLOSURE: i64 = 100;
const LEAST_ENCLOSURE: i64 = 65;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Metal3,
    Metal4,
    Via3,
}

impl Layer {
    fn gds(self) -> (i16, i16) {
        match self {
            Layer::Metal3 => (70, 20),
            Layer::Metal4 => (71, 20),
            Layer::Via3 => (70, 44),
        }
    }

    fn label(self) -> (i16, i16) {
        match self {
            Layer::Metal3 => (70, 5),
            Layer::Metal4 => (71, 5),
            Layer::Via3 => unreachable!("no label on a cut"),
        }
    }

    fn pin(self) -> i16 {
        16
    }

    fn lef(self) -> &'static str {
        match self {
            Layer::Metal3 => "met3",
            Layer::Metal4 => "met4",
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
                    (70, 20) => Layer::Metal3,
                    (71, 20) => Layer::Metal4,
                    _ => continue,
                };
                if let Some(rect) = rectangle(&shape.xy) {
                    shapes.push((layer, rect));
                }
            }
            GdsElement::GdsTextElem(text) => {
                let layer = match (text.layer, text.texttype) {
                    (70, 5) => Layer::Metal3,
                    (71, 5) => Layer::Metal4,
                    _ => continue,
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

#[derive(Debug, Clone, Default)]
pub struct Top {
    pub instances: Vec<(String, i64, i64)>,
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
        let overlap = lower
            .overlap(upper)
            .ok_or_else(|| Error::Design(format!("the two wires of {net} do not cross")))?;
        let cuts = |low: i64, high: i64| -> Vec<i64> {
            for enclosure in [ENCLOSURE, LEAST_ENCLOSURE] {
                let room = high - low - 2 * enclosure;
                if room >= CUT {
                    let count = (room + CUT_SPACE) / (CUT + CUT_SPACE);
                    let span = count * CUT + (count - 1) * CUT_SPACE;
                    let start = snap(low + (high - low - span) / 2);
                    return (0..count).map(|index| start + index * (CUT + CUT_SPACE)).collect();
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
                self.draw(Layer::Via3, Rect::new(x, y, x + CUT, y + CUT), net);
            }
        }
        Ok(())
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
            top.instances.push((cell.into(), core_x0 + column as i64 * leaf.width, core_y0 + row as i64 * leaf.height));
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
pub fn library(top: &Top, leaves: &[GdsLibrary]) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new("matrix");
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
    let mut cell = GdsStruct::new("matrix");
    for (name, x, y) in &top.instances {
        cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: name.clone(),
            xy: GdsPoint::new(*x as i32, *y as i32),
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

fn lef_rect(layer: Layer, rects: Vec<Rect>) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef().to_string(),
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

/// A block macro: every top-level wire as a pin shape of its net, the cells under obstructions.
pub fn lef(top: &Top, ports: &[String], core: Rect) -> Result<LefLibrary> {
    let mut pins = Vec::new();
    for net in ports {
        let mut layers = Vec::new();
        for layer in [Layer::Metal3, Layer::Metal4] {
            let rects: Vec<Rect> =
                top.shapes.iter().filter(|shape| shape.layer == layer && &shape.net == net).map(|shape| shape.rect).collect();
            if !rects.is_empty() {
                layers.push(lef_rect(layer, rects));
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
    let mut block = LefMacro::new("matrix");
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(microns(0), microns(0)));
    block.size = Some((microns(top.width), microns(top.height)));
    block.pins = pins;
    block.obs = ["li1", "met1", "met2", "met3", "met4"]
        .iter()
        .map(|layer| LefLayerGeometries {
            layer_name: layer.to_string(),
            geometries: vec![LefGeometry::Shape(LefShape::Rect(
                LefPoint::new(microns(core.x0), microns(core.y0)),
                LefPoint::new(microns(core.x1), microns(core.y1)),
            ))],
            ..Default::default()
        })
        .collect();
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    Ok(library)
}

fn core(top: &Top, leaf: &Leaf) -> Rect {
    let x0 = top.instances.iter().map(|(_, x, _)| *x).min().unwrap_or(0);
    let y0 = top.instances.iter().map(|(_, _, y)| *y).min().unwrap_or(0);
    let x1 = top.instances.iter().map(|(_, x, _)| *x).max().unwrap_or(0) + leaf.width;
    let y1 = top.instances.iter().map(|(_, _, y)| *y).max().unwrap_or(0) + leaf.height;
    Rect::new(x0, y0, x1, y1)
}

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
        let path = cells.join(format!("{name}.gds"));
        let library = GdsLibrary::open(&path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
        leaves.push(read_leaf(&library, name)?);
        libraries.push(library);
    }
    check_leaves(&leaves)?;
    let top = matrix(&order, &leaves[0])?;
    make_parent(out)?;
    library(&top, &libraries)?.save(out).map_err(|e| Error::Io(format!("{}: {e}", out.display())))?;
    let macro_library = lef(&top, &matrix_ports(), core(&top, &leaves[0]))?;
    make_parent(lef_path)?;
    macro_library.save(lef_path).map_err(|e| Error::Io(format!("{}: {e}", lef_path.display())))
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
        let x0 = top.instances.iter().map(|(_, x, _)| *x).min().unwrap();
        let y0 = top.instances.iter().map(|(_, _, y)| *y).min().unwrap();
        for (cell, x, y) in &top.instances {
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
        assert_eq!(top.instances.iter().filter(|(cell, _, _)| cell == "dummy_cell").count(), 1);
    }

    /// Every via joins shapes of its own net only, and shapes of two nets on one metal keep the
    /// metal's spacing, so the tagged nets are the drawn ones.
    #[test]
    fn nets_are_apart_and_vias_join_their_own_net() {
        let top = matrix(&order(), &leaf()).unwrap();
        let metal = |layer: Layer| top.shapes.iter().filter(move |shape| shape.layer == layer);
        for via in metal(Layer::Via3) {
            for layer in [Layer::Metal3, Layer::Metal4] {
                let touched: Vec<&Shape> = metal(layer).filter(|shape| shape.rect.overlap(via.rect).is_some()).collect();
                assert!(!touched.is_empty(), "a via of {} lands on no {layer:?}", via.net);
                assert!(touched.iter().all(|shape| shape.net == via.net), "a via of {} touches another net", via.net);
            }
        }
        for layer in [Layer::Metal3, Layer::Metal4] {
            let shapes: Vec<&Shape> = metal(layer).collect();
            for (index, one) in shapes.iter().enumerate() {
                for other in &shapes[index + 1..] {
                    if one.net != other.net {
                        let grown = Rect::new(one.rect.x0 - 300, one.rect.y0 - 300, one.rect.x1 + 300, one.rect.y1 + 300);
                        assert!(grown.overlap(other.rect).is_none(), "{} and {} closer than 0.3 um on {layer:?}", one.net, other.net);
                    }
                }
            }
        }
    }

    #[test]
    fn every_row_reaches_its_own_lines() {
        let order = order();
        let leaf = leaf();
        let top = matrix(&order, &leaf).unwrap();
        let y0 = top.instances.iter().map(|(_, _, y)| *y).min().unwrap();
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
        let macros = lef(&top, &ports, Rect::new(0, 0, 1000, 1000)).unwrap();
        assert_eq!(macros.macros[0].pins.len(), ports.len());
        let labelled: Vec<&String> = top.labels.iter().map(|(net, _, _)| net).collect();
        for port in &ports {
            assert_eq!(labelled.iter().filter(|net| **net == port).count(), 1, "{port} labelled once");
        }
        let mut more = ports.clone();
        more.push("SPARE".into());
        assert!(lef(&top, &more, Rect::new(0, 0, 1000, 1000)).is_err());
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
