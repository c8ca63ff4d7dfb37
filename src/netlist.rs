use crate::error::Result;
use crate::files::{path_options, write_text};
use crate::order::{column_net, matrix_ports, row_net, Order, COLUMNS, ROWS, UNIT_COLUMNS};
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

pub fn run(args: &[String]) -> Result<()> {
    let paths = path_options(args, &[("--order", "design/order.toml"), ("--out", "build/netlist")])?;
    let (order_path, out) = (&paths[0], &paths[1]);
    let order = Order::read(order_path)?;
    write_text(&out.join("matrix.spice"), &matrix(&order, &order_path.display().to_string()))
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
