use crate::error::{Error, Result};
use crate::files::read_toml;
use serde::Deserialize;
use std::path::Path;

pub const ROWS: usize = 8;
pub const UNIT_COLUMNS: usize = 8;
pub const COLUMNS: usize = UNIT_COLUMNS + 1;
pub const BIAS_COLUMN: usize = 4;

/// The switching order: row line R(k) fills physical row rows[k], and column line C(j) reaches
/// physical unit column columns[j] of every row. R(7) and C(7) are never driven, so the cell
/// they would select is the dummy.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Order {
    pub rows: Vec<usize>,
    pub columns: Vec<usize>,
}

impl Order {
    pub fn read(path: &Path) -> Result<Order> {
        let order: Order = read_toml(path)?;
        order.check().map_err(|e| Error::Parse(format!("{}: {e}", path.display())))?;
        Ok(order)
    }

    fn check(&self) -> std::result::Result<(), String> {
        for (name, list, count) in [("rows", &self.rows, ROWS), ("columns", &self.columns, UNIT_COLUMNS)] {
            let mut seen = vec![false; count];
            if list.len() != count {
                return Err(format!("{name} has {} entries where {count} were expected", list.len()));
            }
            for &place in list {
                if place >= count || seen[place] {
                    return Err(format!("{name} is not an order of 0 to {}", count - 1));
                }
                seen[place] = true;
            }
        }
        Ok(())
    }

    /// Logical row of a physical row.
    pub fn row_line(&self, physical_row: usize) -> usize {
        self.rows.iter().position(|&row| row == physical_row).expect("checked order")
    }

    /// Logical column of a physical column, or None for the bias column.
    pub fn column_line(&self, physical_column: usize) -> Option<usize> {
        let unit_column = match physical_column {
            BIAS_COLUMN => return None,
            column if column < BIAS_COLUMN => column,
            column => column - 1,
        };
        Some(self.columns.iter().position(|&column| column == unit_column).expect("checked order"))
    }
}

/// Net of row line R(k): R(7) is never driven and ties to VSS, R(-1) is the first row's
/// "row below full" and ties to VDD.
pub fn row_net(line: isize) -> String {
    match line {
        -1 => "VDD".into(),
        line if line as usize == ROWS - 1 => "VSS".into(),
        line => format!("R{line}"),
    }
}

pub fn column_net(line: usize) -> String {
    if line == UNIT_COLUMNS - 1 {
        "VSS".into()
    } else {
        format!("C{line}")
    }
}

/// Ports of the matrix, in the order of its subcircuit.
pub fn matrix_ports() -> Vec<String> {
    let mut ports = vec!["VDD".to_string(), "VSS".to_string()];
    ports.extend((0..ROWS - 1).map(|line| format!("R{line}")));
    ports.extend((0..UNIT_COLUMNS - 1).map(|line| format!("C{line}")));
    ports.extend(["CLK", "VLIM", "VSC"].map(String::from));
    ports.extend((0..ROWS).map(|line| format!("VBC{line}")));
    ports.extend(["IOUT", "IOUTB"].map(String::from));
    ports
}

pub fn dac6_ports() -> Vec<String> {
    let mut ports = vec!["VDD".to_string(), "VSS".to_string()];
    ports.extend((0..6).map(|bit| format!("D{bit}")));
    ports.push("CLK".into());
    ports.extend((0..4).map(|bit| format!("TRIM{bit}")));
    ports.extend(["VREF", "IOUT", "IOUTB"].map(String::from));
    ports
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    fn write(name: &str, text: &str) -> std::path::PathBuf {
        let path = std::env::temp_dir().join(format!("bigsteer_order_{name}_{}.toml", std::process::id()));
        fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn committed_order_reads_and_maps_both_ways() {
        let order = Order::read(Path::new("design/order.toml")).unwrap();
        let lines: Vec<Option<usize>> = (0..COLUMNS).map(|column| order.column_line(column)).collect();
        assert_eq!(lines, [Some(6), Some(4), Some(2), Some(0), None, Some(1), Some(3), Some(5), Some(7)]);
        assert_eq!(order.column_line(BIAS_COLUMN), None);
        for line in 0..ROWS {
            assert_eq!(order.row_line(order.rows[line]), line);
        }
    }

    #[test]
    fn physical_columns_skip_the_bias_column() {
        let order = Order { rows: (0..8).collect(), columns: vec![7, 0, 1, 2, 3, 4, 5, 6] };
        assert_eq!(order.column_line(5), Some(5));
        assert_eq!(order.column_line(3), Some(4));
    }

    #[test]
    fn nets_of_the_undriven_lines() {
        assert_eq!(row_net(-1), "VDD");
        assert_eq!(row_net(0), "R0");
        assert_eq!(row_net(6), "R6");
        assert_eq!(row_net(7), "VSS");
        assert_eq!(column_net(6), "C6");
        assert_eq!(column_net(7), "VSS");
    }

    #[test]
    fn bad_orders_are_refused() {
        let cases = [
            ("short", "rows = [0, 1, 2, 3, 4, 5, 6]\ncolumns = [0, 1, 2, 3, 4, 5, 6, 7]\n"),
            ("repeat", "rows = [0, 1, 2, 3, 4, 5, 6, 6]\ncolumns = [0, 1, 2, 3, 4, 5, 6, 7]\n"),
            ("range", "rows = [0, 1, 2, 3, 4, 5, 6, 7]\ncolumns = [0, 1, 2, 3, 4, 5, 6, 8]\n"),
            ("unknown", "rows = [0, 1, 2, 3, 4, 5, 6, 7]\ncolumns = [0, 1, 2, 3, 4, 5, 6, 7]\nbias = 4\n"),
            ("garbled", "rows = [0, 1, 2\n"),
            ("missing", "rows = [0, 1, 2, 3, 4, 5, 6, 7]\n"),
        ];
        for (name, text) in cases {
            let path = write(name, text);
            assert!(Order::read(&path).is_err(), "{name} was accepted");
            fs::remove_file(path).unwrap();
        }
        assert!(Order::read(Path::new("design/no_such_order.toml")).is_err());
    }

    #[test]
    fn ports_are_listed_once() {
        let ports = matrix_ports();
        let mut sorted = ports.clone();
        sorted.sort();
        sorted.dedup();
        assert_eq!(sorted.len(), ports.len());
        assert_eq!(ports.len(), 29);
    }
}
