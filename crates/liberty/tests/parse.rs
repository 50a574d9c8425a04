// ============================================================================
// parse.rs : Liberty reader syntax and error lines
// ============================================================================

mod support;

use std::time::Instant;

use liberty::{parse_str, read_file, LibertyError, Statement};

fn syntax_line(error: &LibertyError) -> usize {
    error.line().unwrap_or_else(|| panic!("error names no line: {error}"))
}

// ----------------------------------------------------------------------------
// Accepted syntax
// ----------------------------------------------------------------------------

#[test]
fn reads_groups_attributes_comments_and_continuations() {
    let library = read_file(support::data("syntax.lib")).expect("syntax.lib parses");
    assert_eq!(library.kind, "library");
    assert_eq!(library.name(), Some("syntax_check"));
    assert_eq!(library.line, 2);

    let technology = library.complex("technology").unwrap();
    assert_eq!(technology.values[0].text, "cmos");
    assert!(technology.values[0].quoted);

    let delay_model = library.simple("delay_model").unwrap();
    assert_eq!(delay_model.value.text, "table_lookup");
    assert!(!delay_model.value.quoted);
    assert_eq!(delay_model.line, 5);

    assert_eq!(library.require_number("revision").unwrap(), -1.5e-3);
    assert_eq!(library.simple("note").unwrap().value.text, "one string continued");
    assert_eq!(library.complex("define").unwrap().values.len(), 3);

    let capacitive = library.complex("capacitive_load_unit").unwrap();
    assert_eq!(capacitive.line, 9);
    assert_eq!(capacitive.values[1].text, "ff");

    let cell = library.group("cell", "demo_cell").unwrap();
    assert_eq!(cell.line, 13);
    let output = cell.group("pin", "Y").unwrap();
    let timing = output.groups("timing").next().unwrap();
    assert!(timing.names.is_empty());
    let table = timing.groups("cell_rise").next().unwrap();
    let values = table.complex("values").unwrap();
    assert_eq!(values.line, 24);
    let rows: Vec<Vec<f64>> = values.values.iter().map(|row| row.numbers(values.line).unwrap()).collect();
    assert_eq!(rows, vec![vec![1.0, 2.0], vec![3.0, 4.0]]);

    let statements = cell.statements.iter().filter(|s| matches!(s, Statement::Group(_))).count();
    assert_eq!(statements, 2);
}

#[test]
fn number_that_is_not_a_number_names_its_line() {
    let library = parse_str("library (x) {\n  area : 1.0;\n  slope : fast;\n}\n").unwrap();
    let error = library.require_number("slope").unwrap_err();
    assert_eq!(syntax_line(&error), 3, "{error}");
    assert!(error.to_string().contains("fast"), "{error}");

    let library = parse_str("library (x) {\n  index_1 (\"1.0, , 3.0\");\n}\n").unwrap();
    let complex = library.complex("index_1").unwrap();
    assert!(complex.values[0].numbers(complex.line).is_err());
}

#[test]
fn nan_and_infinity_are_not_numbers() {
    let library = parse_str("library (x) {\n  a : NaN;\n  b : inf;\n}\n").unwrap();
    assert_eq!(syntax_line(&library.require_number("a").unwrap_err()), 2);
    assert_eq!(syntax_line(&library.require_number("b").unwrap_err()), 3);
}

// ----------------------------------------------------------------------------
// Garbled text
// ----------------------------------------------------------------------------

#[test]
fn missing_closing_brace_names_the_open_group_and_last_line() {
    let error = read_file(support::data("unbalanced.lib")).unwrap_err();
    assert_eq!(syntax_line(&error), 11, "{error}");
    let text = error.to_string();
    assert!(text.contains("unbalanced.lib"), "{text}");
    assert!(text.contains("missing '}'") && text.contains("line 1"), "{text}");
}

#[test]
fn extra_closing_brace_names_the_line_after_it() {
    let error = read_file(support::data("extra_brace.lib")).unwrap_err();
    assert_eq!(syntax_line(&error), 7, "{error}");
    assert!(error.to_string().contains("unbalanced '}'"), "{error}");
}

#[test]
fn missing_semicolon_names_the_attribute_line() {
    let error = read_file(support::data("missing_semicolon.lib")).unwrap_err();
    assert_eq!(syntax_line(&error), 4, "{error}");
    assert!(error.to_string().contains("missing ';' after attribute `area`"), "{error}");
}

#[test]
fn missing_semicolon_after_complex_attribute_names_its_line() {
    let error = parse_str("library (x) {\n  technology (cmos)\n  area : 1;\n}\n").unwrap_err();
    assert_eq!(syntax_line(&error), 2, "{error}");
    assert!(error.to_string().contains("`technology`"), "{error}");
}

#[test]
fn truncated_file_names_the_last_line() {
    let text = std::fs::read_to_string(support::data("syntax.lib")).unwrap();
    let cut = text.find("values (").unwrap() + "values (\"1.0, 2".len();
    let error = parse_str(&text[..cut]).unwrap_err();
    assert_eq!(syntax_line(&error), 24, "{error}");
    assert!(error.to_string().contains("string opened here is never closed"), "{error}");

    let cut = text.find("pin (Y)").unwrap();
    let error = parse_str(&text[..cut]).unwrap_err();
    assert_eq!(syntax_line(&error), 17, "{error}");
    assert!(error.to_string().contains("file ends inside cell (\"demo_cell\") at line 13"), "{error}");
}

#[test]
fn unclosed_comment_names_its_line() {
    let error = parse_str("library (x) {\n  a : 1;\n  /* open\n  b : 2;\n}\n").unwrap_err();
    assert_eq!(syntax_line(&error), 3, "{error}");
}

#[test]
fn stray_text_names_its_line() {
    let error = parse_str("library (x) {\n  a : 1;\n  b = 2;\n}\n").unwrap_err();
    assert_eq!(syntax_line(&error), 3, "{error}");

    let error = parse_str("library (x) {\n  a : 1;\n  index_1 (\"1\" \"2\");\n}\n").unwrap_err();
    assert_eq!(syntax_line(&error), 3, "{error}");

    let error = parse_str("library (x) {\n  a : ;\n}\n").unwrap_err();
    assert_eq!(syntax_line(&error), 2, "{error}");
}

#[test]
fn empty_text_and_bare_attribute_are_refused() {
    assert!(parse_str("  /* nothing */\n").is_err());
    assert!(parse_str("a : 1;\n").is_err());
}

#[test]
fn missing_file_is_an_error() {
    let error = read_file(support::data("no_such_file.lib")).unwrap_err();
    assert!(matches!(error, LibertyError::Io { .. }), "{error}");
}

// ----------------------------------------------------------------------------
// Shipped library
// ----------------------------------------------------------------------------

#[test]
fn shipped_library_parses_whole() {
    let path = support::kit_library();
    let start = Instant::now();
    let library = read_file(&path).expect("shipped library parses");
    let elapsed = start.elapsed().as_secs_f64();

    assert_eq!(library.groups("cell").count(), 428);
    let inv = library.group("cell", "sky130_fd_sc_hd__inv_2").expect("inv_2 present");
    assert_eq!(inv.line, 77314);

    // Release builds must parse the 13 MB file in 2 s. Debug builds run the
    // same parse without optimisation and get a wider bound.
    let limit = if cfg!(debug_assertions) { 30.0 } else { 2.0 };
    assert!(elapsed < limit, "shipped library took {elapsed:.2} s to parse, limit {limit} s");
    eprintln!("shipped library parsed in {elapsed:.3} s");
}
