// ---------------------------------------------------------------------------
// file.rs : table files with a checked header and binary columns
// ---------------------------------------------------------------------------

use crate::axis::Axis;
use crate::range::Range;
use crate::table::{
    Curve, Table, TableSpec, COLUMNS, JUNCTION_COLUMNS, JUNCTION_UNITS, JUNCTION_WIDTH, OVERLAP_COLUMNS, OVERLAP_WIDTH, UNITS,
    WIDTH,
};
use crate::Error;
use std::fs;
use std::path::Path;

const MAGIC:     &str = "cumdelay device table 1";
const DATA_MARK: &str = "data f64le";

/// Header text of a table; every value is written so that it reads back exactly.
pub fn header_text(table: &Table) -> String {
    let spec = &table.spec;
    let mut text = String::new();
    let mut line = |s: String| {
        text.push_str(&s);
        text.push('\n');
    };
    line(MAGIC.to_string());
    line(format!("device {}", spec.device.model));
    line(format!("w {} m", spec.device.w));
    line(format!("l {} m", spec.device.l));
    line(format!("temperature {} C", spec.temp));
    line(format!("section {}", spec.section));
    line(format!("range {}", spec.range.name()));
    line(format!("thermal_voltage {} V", table.thermal));
    for axis in &table.axes {
        line(format!("axis {} V {}", axis.name, join(&axis.values)));
    }
    for piece in &table.junction {
        line(format!("junction {} V {}", piece.axis.name, join(&piece.axis.values)));
    }
    line(format!("overlap {} V {}", table.overlap.axis.name, join(&table.overlap.axis.values)));
    line(format!("columns {}", columns(&COLUMNS, &UNITS)));
    line(format!("junction_columns {}", columns(&JUNCTION_COLUMNS, &JUNCTION_UNITS)));
    line(format!("overlap_columns {}", columns(&OVERLAP_COLUMNS, &["C", "C"])));
    line(format!("points {}", table.points()));
    line(format!("key {}", table.key));
    line(DATA_MARK.to_string());
    text
}

fn columns(names: &[&str], units: &[&str]) -> String {
    names.iter().zip(units).map(|(c, u)| format!("{c}:{u}")).collect::<Vec<_>>().join(" ")
}

fn join(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(" ")
}

/// Writes the table through a temporary name and a rename.
pub fn write(path: &Path, table: &Table) -> Result<(), Error> {
    let mut bytes = header_text(table).into_bytes();
    let junction = table.junction.iter().flat_map(|j| j.values.iter());
    for v in table.stored_columns()?.iter().chain(junction).chain(table.overlap.values.iter()) {
        bytes.extend_from_slice(&v.to_le_bytes());
    }
    let folder = path.parent().unwrap_or(Path::new("."));
    fs::create_dir_all(folder).map_err(|e| Error::Io(format!("{}: {e}", folder.display())))?;
    let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("table");
    let temporary = folder.join(format!(".{name}.{}.tmp", std::process::id()));
    fs::write(&temporary, &bytes).map_err(|e| Error::Io(format!("{}: {e}", temporary.display())))?;
    fs::rename(&temporary, path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))
}

/// Reads a table file and checks its header against the request, its axes and its key.
pub fn load(path: &Path, spec: &TableSpec, axes: &[Axis; 4], junction: &[Axis; 2], overlap: &Axis, key: &str) -> Result<Table, Error> {
    let bytes = fs::read(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
    let at = |e: Error| Error::File(format!("{}: {e}", path.display()));
    read(&bytes, spec, axes, junction, overlap, key).map_err(at)
}

/// Table from file bytes; any header field that differs from the request fails.
pub fn read(
    bytes: &[u8],
    spec: &TableSpec,
    axes: &[Axis; 4],
    junction: &[Axis; 2],
    overlap: &Axis,
    key: &str,
) -> Result<Table, Error> {
    let mark = format!("\n{DATA_MARK}\n");
    let split = bytes
        .windows(mark.len())
        .position(|w| w == mark.as_bytes())
        .ok_or_else(|| Error::Header(format!("no '{DATA_MARK}' line")))?;
    let header = std::str::from_utf8(&bytes[..split]).map_err(|_| Error::Header("header is not text".into()))?;
    let body = &bytes[split + mark.len()..];
    let mut lines = header.lines();

    let mut next = |name: &str| -> Result<Vec<String>, Error> {
        let line = lines.next().ok_or_else(|| Error::Header(format!("header ends before '{name}'")))?;
        let mut words = line.split_whitespace().map(str::to_string);
        match words.next() {
            Some(word) if word == name => Ok(words.collect()),
            _ => Err(Error::Header(format!("expected '{name}', found '{line}'"))),
        }
    };
    let number = |words: &[String], name: &str| -> Result<f64, Error> {
        words
            .first()
            .and_then(|w| w.parse::<f64>().ok())
            .ok_or_else(|| Error::Header(format!("{name} '{}' is not a number", words.join(" "))))
    };
    let differ = |name: &str, found: &str, wanted: &str| {
        Error::Header(format!("{name} is {found}, the request is {wanted}"))
    };

    if !header.starts_with(MAGIC) {
        return Err(Error::Header("not a cumdelay device table".into()));
    }
    next("cumdelay")?;
    let device = next("device")?.join(" ");
    if device != spec.device.model {
        return Err(differ("device", &device, &spec.device.model));
    }
    let w = number(&next("w")?, "w")?;
    let l = number(&next("l")?, "l")?;
    if w != spec.device.w || l != spec.device.l {
        return Err(differ("size", &format!("{w}/{l}"), &format!("{}/{}", spec.device.w, spec.device.l)));
    }
    let temp = number(&next("temperature")?, "temperature")?;
    if temp != spec.temp {
        return Err(differ("temperature", &temp.to_string(), &spec.temp.to_string()));
    }
    let section = next("section")?.join(" ");
    if section != spec.section {
        return Err(differ("section", &section, &spec.section));
    }
    let range = Range::parse(&next("range")?.join(" "))?;
    if range != spec.range {
        return Err(differ("range", range.name(), spec.range.name()));
    }
    let thermal = number(&next("thermal_voltage")?, "thermal_voltage")?;
    if thermal != spec.thermal_voltage() {
        return Err(differ("thermal voltage", &thermal.to_string(), &spec.thermal_voltage().to_string()));
    }

    let read_axis = |words: Vec<String>, wanted: &Axis| -> Result<Axis, Error> {
        let name = words.first().cloned().unwrap_or_default();
        let values: Result<Vec<f64>, _> = words.iter().skip(2).map(|w| w.parse::<f64>()).collect();
        let values = values.map_err(|_| Error::Header(format!("axis {name} holds a word that is not a number")))?;
        if name != wanted.name || values != wanted.values {
            return Err(Error::Header(format!("axis {name} differs from the requested axis {}", wanted.name)));
        }
        Axis::new(&name, values)
    };
    let mut read_axes = Vec::new();
    for wanted in axes {
        read_axes.push(read_axis(next("axis")?, wanted)?);
    }
    let reverse = read_axis(next("junction")?, &junction[0])?;
    let forward = read_axis(next("junction")?, &junction[1])?;
    let overlap = read_axis(next("overlap")?, overlap)?;

    let found = next("columns")?.join(" ");
    if found != columns(&COLUMNS, &UNITS) {
        return Err(differ("columns", &found, &columns(&COLUMNS, &UNITS)));
    }
    let found = next("junction_columns")?.join(" ");
    if found != columns(&JUNCTION_COLUMNS, &JUNCTION_UNITS) {
        return Err(differ("junction columns", &found, &columns(&JUNCTION_COLUMNS, &JUNCTION_UNITS)));
    }
    let found = next("overlap_columns")?.join(" ");
    if found != columns(&OVERLAP_COLUMNS, &["C", "C"]) {
        return Err(differ("overlap columns", &found, &columns(&OVERLAP_COLUMNS, &["C", "C"])));
    }
    let points = number(&next("points")?, "points")? as usize;
    let found_key = next("key")?.join(" ");
    if found_key != key {
        return Err(differ("key", &found_key, key));
    }

    let axes: [Axis; 4] = read_axes.try_into().expect("four axes");
    let expected = axes.iter().map(Axis::len).product::<usize>();
    if points != expected {
        return Err(Error::Header(format!("points {points}, the axes hold {expected}")));
    }
    let split = [points * WIDTH, reverse.len() * JUNCTION_WIDTH, forward.len() * JUNCTION_WIDTH];
    let size = (split.iter().sum::<usize>() + overlap.len() * OVERLAP_WIDTH) * 8;
    if body.len() != size {
        return Err(Error::File(format!("{} data bytes, the header asks for {size}", body.len())));
    }
    let values: Vec<f64> = body.chunks_exact(8).map(|c| f64::from_le_bytes(c.try_into().expect("eight"))).collect();
    let (data, rest) = values.split_at(split[0]);
    let (reverse_values, rest) = rest.split_at(split[1]);
    let (forward_values, overlap_values) = rest.split_at(split[2]);
    let junction = [
        Curve { axis: reverse, values: reverse_values.to_vec() },
        Curve { axis: forward, values: forward_values.to_vec() },
    ];
    let overlap = Curve { axis: overlap, values: overlap_values.to_vec() };
    Table::new(spec.clone(), found_key, thermal, axes, data.to_vec(), junction, overlap)
}
