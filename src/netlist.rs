use crate::error::Result;
use crate::files::{path_options, write_text};
use crate::order::{column_net, dac6_ports, matrix_ports, row_net, Order, COLUMNS, ROWS, UNIT_COLUMNS};
use std::fmt::Write;

/// The matrix from the architecture and the order table alone. Instances are named by row and
/// column line, so the text does not follow the placement.
pub fn matrix(order: &Order, order_source: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "* matrix: {ROWS} rows of {COLUMNS} cells, the bias cell in the middle of each row");
    let _ = writeln!(text, "* written by bigsteer netlist from {order_source}");
    let _ = writeln!(text);
    let _ = writeln!(text, ".subckt matrix {}", matrix_ports().join(" "));
    for row in 0..ROWS {
        let own = row_net(row as isize);
        let below = row_net(row as isize - 1);
        let lines = format!("CLK VLIM VSC vbn{row} VBC{row} IOUT IOUTB");
        let _ = writeln!(text);
        let _ = writeln!(text, "* row line R{row}, physical row {}", order.rows[row]);
        let _ = writeln!(text, "xb{row} VDD VSS {own} {below} VSS {lines} bias_cell");
        for column in 0..UNIT_COLUMNS {
            let cell = if row == ROWS - 1 && column == UNIT_COLUMNS - 1 { "dummy_cell" } else { "unit_cell" };
            let _ = writeln!(text, "xu{row}_{column} VDD VSS {own} {below} {} {lines} {cell}", column_net(column));
        }
    }
    let _ = writeln!(text, ".ends");
    text
}

/// The block: D5..D3 select the row through one decoder and D2..D0 the column through the
/// other, and mirror output k of the reference feeds the bias cell of row line k. The trim
/// string's return VSSR is VSS here; the layout joins the two only at the VSS port.
pub fn dac6(order_source: &str) -> String {
    let lines = |prefix: &str| (0..ROWS - 1).map(|line| format!("{prefix}{line}")).collect::<Vec<_>>().join(" ");
    let biases = (0..ROWS).map(|line| format!("VBC{line}")).collect::<Vec<_>>().join(" ");
    let mut text = String::new();
    let _ = writeln!(text, "* dac6: the current matrix, its two registered decoders and the reference");
    let _ = writeln!(text, "* written by bigsteer netlist from {order_source}");
    let _ = writeln!(text);
    let _ = writeln!(text, ".subckt dac6 {}", dac6_ports().join(" "));
    let _ = writeln!(text, "xrows VDD VSS CLK D3 D4 D5 {} therm3", lines("R"));
    let _ = writeln!(text, "xcolumns VDD VSS CLK D0 D1 D2 {} therm3", lines("C"));
    let _ = writeln!(text, "xref VDD VSS VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 {biases} VSC VLIM reference");
    let matrix_ports = matrix_ports();
    let _ = writeln!(text, "xmatrix {} matrix", matrix_ports.join(" "));
    let _ = writeln!(text, ".ends");
    text
}

pub fn run(args: &[String]) -> Result<()> {
    let paths = path_options(args, &[("--order", "design/order.toml"), ("--out", "build/netlist")])?;
    let (order_path, out) = (&paths[0], &paths[1]);
    let order = Order::read(order_path)?;
    let source = order_path.display().to_string();
    write_text(&out.join("matrix.spice"), &matrix(&order, &source))?;
    write_text(&out.join("dac6.spice"), &dac6(&source))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::HashMap;

    fn instances(text: &str) -> Vec<Vec<String>> {
        text.lines()
            .filter(|line| line.starts_with('x'))
            .map(|line| line.split_whitespace().map(String::from).collect())
            .collect()
    }

    #[test]
    fn the_block_joins_its_parts_by_name() {
        let text = dac6("test");
        let nets = |prefix: &str| text.lines().find(|line| line.starts_with(prefix)).unwrap().split_whitespace().collect::<Vec<_>>();
        assert_eq!(nets("xrows")[4..7], ["D3", "D4", "D5"]);
        assert_eq!(nets("xcolumns")[4..7], ["D0", "D1", "D2"]);
        assert_eq!(nets("xrows")[7..14], ["R0", "R1", "R2", "R3", "R4", "R5", "R6"]);
        let reference = nets("xref");
        // the trim string's return joins VSS only at the block's port
        assert_eq!(reference[1..5], ["VDD", "VSS", "VSS", "VREF"]);
        assert_eq!(reference[9..17], ["VBC0", "VBC1", "VBC2", "VBC3", "VBC4", "VBC5", "VBC6", "VBC7"]);
        assert_eq!(reference[17..19], ["VSC", "VLIM"]);
        let matrix = nets("xmatrix");
        assert_eq!(matrix[1..matrix.len() - 1], matrix_ports().iter().map(String::as_str).collect::<Vec<_>>()[..]);
        assert!(text.contains(".subckt dac6 VDD VSS D0 D1 D2 D3 D4 D5 CLK TRIM0 TRIM1 TRIM2 TRIM3 VREF IOUT IOUTB\n"));
    }

    #[test]
    fn every_cell_sits_on_its_lines() {
        let order = Order { rows: vec![3, 4, 2, 5, 1, 6, 0, 7], columns: vec![3, 4, 2, 5, 1, 6, 0, 7] };
        let text = matrix(&order, "test");
        let cells = instances(&text);
        assert_eq!(cells.len(), ROWS * COLUMNS);
        let count = |kind: &str| cells.iter().filter(|cell| cell.last().unwrap() == kind).count();
        assert_eq!((count("unit_cell"), count("bias_cell"), count("dummy_cell")), (63, 8, 1));

        // on = R(k) + R(k-1) C(j): the cell of line k and column j turns on at code 8 k + j + 1
        let code = |cell: &Vec<String>| -> Option<usize> {
            let level = |net: &str, top: usize| match net {
                "VDD" => Some(usize::MAX),
                "VSS" => Some(top),
                net => net[1..].parse::<usize>().ok(),
            };
            let row = level(&cell[3], 7)?;
            let below = level(&cell[4], 7)?;
            let column = level(&cell[5], 7)?;
            assert_eq!(below, if row == 0 { usize::MAX } else { row - 1 });
            Some(8 * row + column + 1)
        };
        let mut codes: HashMap<usize, &str> = HashMap::new();
        for cell in cells.iter().filter(|cell| cell.last().unwrap() != "bias_cell") {
            let at = code(cell).unwrap();
            assert!(codes.insert(at, &cell[0]).is_none(), "two cells turn on at code {at}");
        }
        assert_eq!(codes.len(), 64);
        assert_eq!(codes[&64], "xu7_7");
        assert!(text.contains("xu7_7 VDD VSS VSS R6 VSS CLK VLIM VSC vbn7 VBC7 IOUT IOUTB dummy_cell"));
        assert!(text.contains("xb0 VDD VSS R0 VDD VSS CLK VLIM VSC vbn0 VBC0 IOUT IOUTB bias_cell"));
    }
}
