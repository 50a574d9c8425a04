// ---------------------------------------------------------------------------
// files.rs : table files written, read back and refused
// ---------------------------------------------------------------------------

mod support;

use devtab::{file, Axis, Error, Range, Table, TableSpec};
use std::fs;
use std::path::{Path, PathBuf};
use support::{assert_close, KEY, NFET};

fn scratch(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("devtab-files").join(name)
}

/// The synthetic nfet written to `name`.
fn written(name: &str) -> (PathBuf, Table) {
    let table = support::synthetic(NFET);
    let path = scratch(name);
    file::write(&path, &table).unwrap();
    (path, table)
}

/// What a load asks of the file.
struct Request {
    spec:     TableSpec,
    axes:     [Axis; 4],
    junction: [Axis; 2],
    overlap:  Axis,
    key:      String,
}

impl Request {
    fn synthetic() -> Request {
        Request {
            spec:     support::spec(NFET),
            axes:     support::axes(),
            junction: support::junction_axes(),
            overlap:  support::overlap_axis(),
            key:      KEY.to_string(),
        }
    }
}

/// One edit of the request, which the file must then refuse.
type Change = fn(&mut Request);

fn load(path: &Path) -> Result<Table, Error> {
    let request = Request::synthetic();
    file::load(path, &request.spec, &request.axes, &request.junction, &request.overlap, &request.key)
}

/// Asserts a load failed on the file with a message holding `reason`.
fn assert_refused(result: Result<Table, Error>, reason: &str) {
    match result {
        Err(Error::File(text)) => assert!(text.contains(reason), "'{text}' does not name '{reason}'"),
        other => panic!("expected a file error naming '{reason}', found {other:?}"),
    }
}

/// Bytes of `path` stored under `name` after `edit`.
fn edited(path: &Path, name: &str, edit: impl FnOnce(&mut Vec<u8>)) -> PathBuf {
    let mut bytes = fs::read(path).unwrap();
    edit(&mut bytes);
    let copy = scratch(name);
    fs::write(&copy, bytes).unwrap();
    copy
}

// ---------------------------------------------------------------------------
// Round trip
// ---------------------------------------------------------------------------

#[test]
fn written_table_loads_equal() {
    let (path, table) = written("round_trip.tab");
    let loaded = load(&path).unwrap();

    assert_eq!((&loaded.spec, &loaded.key, loaded.thermal), (&table.spec, &table.key, table.thermal));
    assert_eq!(loaded.axes, table.axes);
    assert_eq!(loaded.junction, table.junction);
    for x in [[0.31, 0.07, -0.12, 0.01], [-0.2, 0.0, -0.5, -0.1], [0.8, 0.6, 0.2, 0.2], [0.05, 0.45, -0.27, 0.13]] {
        let (found, wanted) = (loaded.lookup(x[0], x[1], x[2], x[3]).unwrap(), table.lookup(x[0], x[1], x[2], x[3]).unwrap());
        assert_close(&found, &wanted, 1e-12, &format!("{x:?}"));
    }
}

// ---------------------------------------------------------------------------
// Refused files
// ---------------------------------------------------------------------------

#[test]
fn missing_file_fails() {
    let result = load(&scratch("never_written.tab"));
    assert!(matches!(result, Err(Error::Io(_))), "{result:?}");
}

#[test]
fn truncated_file_fails() {
    let (path, _) = written("truncated_source.tab");
    let truncated = edited(&path, "truncated.tab", |bytes| bytes.truncate(bytes.len() - 3));
    assert_refused(load(&truncated), "data bytes");
}

#[test]
fn file_with_a_nan_value_fails() {
    let (path, table) = written("nan_source.tab");
    let body = file::header_text(&table).len();
    let corrupt = edited(&path, "nan.tab", |bytes| {
        let at = body + 8 * 123;
        bytes[at..at + 8].copy_from_slice(&f64::NAN.to_le_bytes());
    });
    assert_refused(load(&corrupt), "is not a number");
}

#[test]
fn header_differing_from_the_request_fails() {
    let (path, _) = written("request.tab");
    let cases: [(&str, Change); 9] = [
        ("device is", |r| r.spec.device.model = "sky130_fd_pr__nfet_01v8_lvt".to_string()),
        ("size is", |r| r.spec.device.w = 0.42e-6),
        ("size is", |r| r.spec.device.l = 0.18e-6),
        ("temperature is", |r| r.spec.temp = 27.0),
        ("section is", |r| r.spec.section = "ff".to_string()),
        ("range is", |r| r.spec.range = Range::Full),
        ("key is", |r| r.key = "synthetic-0002".to_string()),
        ("axis vbs differs", |r| r.axes[2].values[3] = 0.01),
        ("axis vj_forward differs", |r| r.junction[1].values[5] += 1e-3),
    ];
    for (reason, change) in cases {
        let mut request = Request::synthetic();
        change(&mut request);
        assert_refused(file::load(&path, &request.spec, &request.axes, &request.junction, &request.overlap, &request.key), reason);
    }
}

#[test]
fn header_edited_in_the_file_fails() {
    let (path, table) = written("header_source.tab");
    let header = file::header_text(&table);
    let thermal = format!("thermal_voltage {} V", table.thermal);
    for (name, from, to, reason) in [
        ("thermal.tab", thermal.as_str(), "thermal_voltage 0.025 V", "thermal voltage is"),
        ("columns.tab", "columns idn:A", "columns ids:A", "columns is"),
        ("points.tab", "points ", "points 1", "points 1"),
    ] {
        assert!(header.contains(from), "{from}");
        let copy = edited(&path, name, |bytes| {
            let text = header.replacen(from, to, 1);
            bytes.splice(..header.len(), text.into_bytes());
        });
        assert_refused(load(&copy), reason);
    }
}

#[test]
fn file_that_is_not_a_table_fails() {
    let deck = scratch("inverter.sp");
    fs::create_dir_all(deck.parent().unwrap()).unwrap();
    fs::write(&deck, "* inverter\nxm1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.end\n").unwrap();
    assert_refused(load(&deck), "no 'data f64le' line");

    let (path, _) = written("magic_source.tab");
    let renamed = edited(&path, "magic.tab", |bytes| bytes[..8].copy_from_slice(b"xxxxxxxx"));
    assert_refused(load(&renamed), "not a cumdelay device table");
}
