# Numbers and tables of a parsed Liberty text

import pytest

from grazespan import libparse
from grazespan.libparse import LibertyError

TEMPLATES = '''library (x) {
  lu_table_template (two) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  lu_table_template (one) {
    variable_1 : total_output_net_capacitance;
    index_1 ("1, 2");
  }
  lu_table_template (three) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
    index_3 ("1, 2, 3");
  }
  cell (c) {
    pin (y) {
      timing () {
TABLE
      }
    }
  }
}
'''
# the line of the table in TEMPLATES
TABLE_LINE = 23


def check(table):
    text = TEMPLATES.replace("TABLE", table)
    libparse.check_values(libparse.parse(text, source="t.lib"), text, source="t.lib")


@pytest.mark.parametrize("table", [
    'cell_rise (two) { values ("1, 2", "3, 4", "5, 6"); }',
    'cell_rise (two) { index_1 ("0.5, 1"); values ("1, 2", "3, 4"); }',
    'cell_rise (two) { index_2 ("0.5, 1, 2"); values ("1, 2, 3", "3, 4, 5", "5, 6, 7"); }',
    'cell_rise (one) { values ("1e-3, -.5"); }',
    'cell_rise (three) { values ("1, 2, 3", "1, 2, 3", "1, 2, 3", "1, 2, 3"); }',
    'cell_rise (scalar) { values ("+2."); }',
])
def test_table_of_the_right_shape_passes(table):
    print(f"checking the table {table}")
    check(table)


@pytest.mark.parametrize("table, says", [
    ('cell_rise (two) { values ("1, 2", "3, 4"); }', "cell_rise values has 2 rows, its indexes need 3"),
    ('cell_rise (two) { values ("1, 2", "3, 4", "5, 6", "7, 8"); }', "cell_rise values has 4 rows, its indexes need 3"),
    ('cell_rise (two) { values ("1, 2", "3", "5, 6"); }', "cell_rise values row has 1 numbers, its indexes need 2"),
    ('cell_rise (two) { values ("1, 2", "3, 4, 4.5", "5, 6"); }',
     "cell_rise values row has 3 numbers, its indexes need 2"),
    ('cell_rise (two) { index_1 ("0.5, 1"); values ("1, 2", "3, 4", "5, 6"); }',
     "cell_rise values has 3 rows, its indexes need 2"),
    ('cell_rise (one) { values ("1, 2", "3, 4"); }', "cell_rise values has 2 rows, its indexes need 1"),
    ('cell_rise (one) { values ("1"); }', "cell_rise values row has 1 numbers, its indexes need 2"),
    ('cell_rise (three) { values ("1, 2, 3", "1, 2, 3", "1, 2, 3"); }',
     "cell_rise values has 3 rows, its indexes need 4"),
    ('cell_rise (scalar) { values ("1, 2"); }', "cell_rise values row has 2 numbers, its indexes need 1"),
    ('cell_rise (four) { values ("1"); }', "cell_rise names template 'four', which is not defined above it"),
    ('cell_rise (two) { values ("1, 2", "3, 4"); values ("1, 2", "3, 4", "5, 6"); }', "cell_rise gives values twice"),
    ('cell_rise (two) { index_1 ("1, 2"); index_1 ("1, 2"); values ("1, 2", "3, 4"); }',
     "cell_rise gives index_1 twice"),
    ('cell_rise (two) { index_1 ("1, 1, 2"); values ("1, 2", "3, 4", "5, 6"); }',
     "index_1 '1, 1, 2' does not increase"),
    ('cell_rise (two) { index_1 ("2, 1, 3"); values ("1, 2", "3, 4", "5, 6"); }',
     "index_1 '2, 1, 3' does not increase"),
    ('cell_rise (two) { index_1 (""); values ("1, 2"); }', "index_1 [''] is not one list of numbers"),
    ('cell_rise (two) { index_1 ("1", "2"); values ("1, 2"); }', "index_1 ['1', '2'] is not one list of numbers"),
])
def test_table_of_the_wrong_shape_fails(table, says):
    print(f"checking that the table {table} fails")
    with pytest.raises(LibertyError) as error:
        check(table)
    assert str(error.value) == f"t.lib, line {TABLE_LINE}: {says}", str(error.value)


@pytest.mark.parametrize("text, good", [
    ("1", True), ("-0.5", True), (".5", True), ("5.", True), ("+1e-3", True), ("1E+3", True),
    ("1e", False), ("0x10", False), ("1_0", False), ("nan", False), ("inf", False), ("5f", False), ("1.2.3", False),
])
def test_number_forms(text, good):
    print(f"checking that capacitance : {text} is {'taken' if good else 'refused'}")
    source = f"library (x) {{\n  cell (c) {{\n    pin (a) {{\n      capacitance : {text};\n    }}\n  }}\n}}\n"
    tree = libparse.parse(source, source="n.lib")
    if good:
        libparse.check_values(tree, source, source="n.lib")
    else:
        with pytest.raises(LibertyError, match=r"^n.lib, line 4: capacitance '.*' is not a number$"):
            libparse.check_values(tree, source, source="n.lib")


def test_repeated_attribute_is_read_each_time():
    print("checking that a word for the first of two capacitance attributes fails, though the parser keeps the last")
    source = "library (x) {\n  cell (c) {\n    pin (a) {\n      capacitance : banana;\n      capacitance : 1;\n" \
             "    }\n  }\n}\n"
    tree = libparse.parse(source)
    assert tree.find("library").find("cell").find("pin").attrs["capacitance"] == "1"
    with pytest.raises(LibertyError, match=r"^line 4: capacitance 'banana' is not a number$"):
        libparse.check_values(tree, source)


def test_line_counts_from_the_given_start():
    print("checking that an error in text taken from line 40 of a file names that file's line")
    source = "library (x) {\n  nom_voltage : high;\n}\n"
    with pytest.raises(LibertyError, match=r"^f.lib, line 41: nom_voltage 'high' is not a number$"):
        libparse.check_values(libparse.parse(source, source="f.lib", line=40), source, source="f.lib", line=40)
