import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ebb.characterise import reader, verilog

ROOT = Path(__file__).resolve().parent.parent
NOTE = ROOT / "doc" / "opensta_attributes.md"
CASES = ROOT / "tests" / "cases"

STA_VERSION = "sta -version"
OPENROAD_VERSION = "openroad -version"
OPENROAD_STA_VERSION = "echo 'puts [sta::version]' | openroad -no_init -no_splash"
YOSYS_VERSION = "yosys -V"

REPORT = {name: f"echo 'read_liberty tests/cases/retention_{name}.lib; report_lib_cell retention_{name}/RETDFF2P_X1' | sta -no_init -no_splash"
          for name in ("a", "b", "c", "garbled")}
STA_READ = {name: f"echo 'read_liberty tests/cases/retention_{name}.lib' | sta -no_init -no_splash" for name in ("pg_type", "function")}
OPENROAD_READ = {name: f"echo 'read_liberty tests/cases/retention_{name}.lib' | openroad -no_init -no_splash" for name in ("b", "c")}

BLACK_BOX = "yosys -q -p 'read_liberty -lib tests/cases/retention_c.lib; write_verilog -blackboxes'"
BLACK_BOXES = 'for form in a b c; do yosys -q -p "read_liberty -lib tests/cases/retention_$form.lib; write_verilog -blackboxes"; done'
MODEL = {name: f"yosys -q -p 'read_liberty tests/cases/retention_{name}.lib; write_verilog'" for name in ("a", "b", "garbled", "pg_type")}
YOSYS_READ = {name: f"yosys -q -p 'read_liberty tests/cases/retention_{name}.lib'" for name in ("c", "function")}
RESTORE = {name: f"yosys -q -f liberty tests/cases/retention_{name}.lib -s tests/cases/restore.ys" for name in ("a", "b")}

SIGNOFF_HELP = r"signoff help models | grep -E '^- \*\*(logic|liberty)\*\*'"
CHECKS = (r"awk '/^ *pin \(/ {pin = $2} /timing_type : (setup|hold|recovery|removal|min_pulse|nochange|skew)/ {print pin, $3}'"
          r" lib/ebb12_*.lib | sort | uniq -c")
LEGAL = "grep legal signoff/ebb12.toml"

DESIGN = "read_liberty tests/cases/retention_{}.lib; source tests/cases/retention_design.tcl"
CHECKS_REPORT = "echo 'read_liberty tests/cases/retention_checks.lib; report_lib_cell retention_checks/RETDFF2P_X1' | sta -no_init -no_splash"
CHECKS_OPENROAD = "echo 'read_liberty tests/cases/retention_checks.lib' | openroad -no_init -no_splash"
DESIGN_OPENROAD = f"echo '{DESIGN.format('checks')}' | openroad -no_init -no_splash"
ASYNCHRONOUS = {edge: f"echo '{DESIGN.format('checks')}; {setting}report_checks -path_group asynchronous -path_delay min_max' | sta -no_init -no_splash"
                for edge, setting in (("rising", ""), ("falling", "set_input_delay 1 -clock clk -clock_fall [get_ports restore]; "))}
TO_SAVE = f"echo '{DESIGN.format('checks')}; report_checks -to register/SAVE -path_delay min_max' | sta -no_init -no_splash"
WIDTHS = f"echo '{DESIGN.format('checks')}; report_check_types -min_pulse_width -verbose' | sta -no_init -no_splash"
CLOCKED_WIDTHS = {name: f"echo '{DESIGN.format(name)}; read_sdc tests/cases/retention_clocks.sdc; report_check_types -min_pulse_width -max_count 4'"
                        " | sta -no_init -no_splash" for name in ("checks", "widths")}

COMMANDS = [STA_VERSION, OPENROAD_VERSION, OPENROAD_STA_VERSION, YOSYS_VERSION, BLACK_BOX, BLACK_BOXES, SIGNOFF_HELP, CHECKS, LEGAL,
            *REPORT.values(), *STA_READ.values(), *OPENROAD_READ.values(), *MODEL.values(), *YOSYS_READ.values(), *RESTORE.values(),
            CHECKS_REPORT, CHECKS_OPENROAD, DESIGN_OPENROAD, *ASYNCHRONOUS.values(), TO_SAVE, WIDTHS, *CLOCKED_WIDTHS.values()]

COMPLAINT = re.compile(r"(?im)^\[?(warning|error)")
ATTRIBUTES = ("retention_cell", "ret2p", "backup_power", "retention_pin", "power_down_function", "VDDB")


def run(command):
    done = subprocess.run(command, shell=True, executable="/bin/bash", cwd=ROOT, capture_output=True, text=True, timeout=30)
    return done.stdout + done.stderr


@pytest.fixture(scope="module")
def printed():
    with ThreadPoolExecutor(8) as pool:
        return dict(zip(COMMANDS, pool.map(run, COMMANDS)))


def note():
    return NOTE.read_text()


def blocks(kind):
    return re.findall(rf"^```{kind}\n(.*?)^```", note(), re.S | re.M)


def table(first):
    """The body of the note's table whose first heading is first, as rows of cells."""
    lines = note().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f"| {first} |"))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return rows


def cell_report(text):
    """report_lib_cell's lines from the pins on, which name neither the library nor its file."""
    lines = text.splitlines()
    return lines[next(i for i, line in enumerate(lines) if line.startswith("File ")) + 1:]


def body(verilog):
    """A model's Verilog without its port list and declarations."""
    return "\n".join(line for line in verilog.splitlines()
                     if not re.match(r"\s*(module|input|output|wire) .*(CLK|D|Q|SAVE|RESTORE)\b.*;$", line))


def q_at(text, step):
    values = dict(re.findall(r"^\s+(\d+) \\Q\s+(\d+)", text, re.M))
    return values[str(step)]


def opensta(text):
    """The Form table's words for what OpenSTA printed on reading a form."""
    if not COMPLAINT.search(text):
        return "no warning"
    if re.findall(r"(?m)^Warning 1130: .* (\w+) references unknown port BAL\.$", text) == ["clear", "preset"]:
        return "Warning 1130 for clear and preset"
    return "other"


def statetable():
    text = (CASES / "retention_c.lib").read_text()
    inputs, table_text = re.search(r'statetable \("([^"]*)", "[^"]*"\) \{\s*table : "(.*?)";', text, re.S).groups()
    rows = [row.replace("\\", "").split(":")[0].split() for row in table_text.split(",")]
    return inputs.split(), rows


# TOOLS

def test_tools_are_on_the_path():
    for tool in ("sta", "openroad", "yosys", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def test_note_gives_exactly_the_commands_that_are_run():
    given = [line for block in blocks("sh") for line in block.splitlines() if line.strip()]
    assert sorted(set(given)) == sorted(set(COMMANDS))


def test_versions_are_the_ones_the_note_names(printed):
    assert printed[STA_VERSION].strip() == "3.1.0"
    assert printed[OPENROAD_VERSION].split() == ["26Q2"]
    assert printed[OPENROAD_STA_VERSION].strip() == "3.1.0"
    assert re.match(r"Yosys 0\.69\+\S* \(git sha1 v0\.69,", printed[YOSYS_VERSION])
    assert [row[:2] for row in table("Tool")] == [["OpenSTA", "3.1.0"], ["OpenROAD", "26Q2, holding OpenSTA 3.1.0"], ["Yosys", "0.69"]]


# THE FOUR ATTRIBUTES

def test_cases_carry_the_four_attributes():
    for form in "abc":
        text = (CASES / f"retention_{form}.lib").read_text()
        for attribute in ('retention_cell : "ret2p";', "pg_type : backup_power;", 'retention_pin (save, "0");',
                          'retention_pin (restore, "0");', 'power_down_function : "!VDD + VSS";', "related_power_pin : VDDB;"):
            assert attribute in text, f"retention_{form}.lib lacks {attribute}"


def test_opensta_reads_the_clean_file_without_a_warning_and_shows_backup_power_as_power(printed):
    text = printed[REPORT["c"]]
    assert not COMPLAINT.search(text)
    lines = cell_report(text)
    assert " VDD power" in lines and " VDDB power" in lines
    assert not any(word in "\n".join(lines) for word in ("ret2p", "retention", "backup", "power_down", "save", "restore"))


def test_opensta_parses_pg_type(printed):
    assert re.fullmatch(r"Error: 1291 tests/cases/retention_pg_type\.lib line \d+, unknown pg_type\.\n", printed[STA_READ["pg_type"]])


def test_opensta_passes_garbled_retention_pin_and_power_down_function(printed):
    text = printed[REPORT["garbled"]]
    assert not COMPLAINT.search(text)
    assert cell_report(text) == cell_report(printed[REPORT["a"]])


def test_both_tools_report_a_garbled_function(printed):
    assert re.fullmatch(r"Error: 1131 tests/cases/retention_function\.lib line \d+, function syntax error\.\n", printed[STA_READ["function"]])
    assert "ERROR: Can't resolve wire name X in RETDFF2P_X1." in printed[YOSYS_READ["function"]]


def test_yosys_makes_no_supply_port_and_ignores_the_attributes(printed):
    black_box = printed[BLACK_BOX]
    assert "module RETDFF2P_X1(CLK, D, Q, SAVE, RESTORE);" in black_box
    assert "VDD" not in black_box and "VSS" not in black_box
    clean = printed[MODEL["a"]]
    assert '(* area = "86.3328" *)' in clean and clean.count('(* capacitance = "0.002" *)') == 4
    assert not any(word in clean for word in ATTRIBUTES)
    assert printed[MODEL["garbled"]] == clean
    assert printed[MODEL["pg_type"]] == clean


def test_attribute_table(printed):
    silent = not COMPLAINT.search(printed[REPORT["c"]])
    shown = "\n".join(cell_report(printed[REPORT["c"]]))
    garbled_passes = not COMPLAINT.search(printed[REPORT["garbled"]])
    pg_type_error = "unknown pg_type" in printed[STA_READ["pg_type"]]
    yosys_drops = printed[MODEL["garbled"]] == printed[MODEL["pg_type"]] == printed[MODEL["a"]]
    clean = "no warning" if silent else "warning"
    dropped = "dropped" if yosys_drops and not any(word in printed[MODEL["a"]] for word in ATTRIBUTES) else "kept"

    def report(*words):
        return "not shown" if not any(word in shown for word in words) else "shown"

    power = "VDDB as power, like VDD" if " VDDB power" in shown and " VDD power" in shown else "other"
    passes = "passes, so dropped" if garbled_passes else "reported"
    assert table("Attribute") == [
        ["retention_cell", clean, "no probe, any string is valid", report("retention_cell", "ret2p"), dropped],
        ["pg_type : backup_power", clean, "error, so parsed" if pg_type_error else "passes", power, dropped],
        ["retention_pin", clean, passes, report("retention_pin", "save", "restore"), dropped],
        ["power_down_function", clean, passes, report("power_down_function", "!VDD"), dropped],
    ]


def test_openroad_reads_with_the_same_opensta(printed):
    assert printed[OPENROAD_READ["c"]] == ""
    assert re.findall(r"\[WARNING STA-1130\] tests/cases/retention_b\.lib line \d+, (\w+) references unknown port BAL\.",
                      printed[OPENROAD_READ["b"]]) == ["clear", "preset"]


# FORMS OF THE STATE

def test_opensta_on_the_forms(printed):
    assert not COMPLAINT.search(printed[REPORT["a"]])
    assert re.findall(r"(?m)^Warning 1130: tests/cases/retention_b\.lib line \d+, (\w+) references unknown port BAL\.$",
                      printed[REPORT["b"]]) == ["clear", "preset"]
    assert len(COMPLAINT.findall(printed[REPORT["b"]])) == 2
    lines = cell_report(printed[REPORT["c"]])
    assert " IQ unknown" in lines and " BAL unknown" in lines
    for form in "abc":
        assert "Timing arcs\n CLK -> Q\n  Reg Clk to Q\n  ^ -> ^\n  ^ -> v" in printed[REPORT[form]]


def test_report_excerpts_are_what_opensta_prints(printed):
    cell, checks = blocks("text")
    assert cell in printed[REPORT["c"]]
    assert checks in printed[CHECKS_REPORT]


def test_yosys_on_the_forms(printed):
    boxes = printed[BLACK_BOXES].split("/* Generated by Yosys")[1:]
    assert len(boxes) == 3
    for box in boxes:
        assert "(* blackbox =  1  *)" in box and "module RETDFF2P_X1(CLK, D, Q, SAVE, RESTORE);" in box and "always" not in box

    plain = body(printed[MODEL["a"]])
    assert "always @(posedge CLK)\n    IQ <= D;" in plain
    assert "SAVE" not in plain and "RESTORE" not in plain

    balloon = body(printed[MODEL["b"]])
    assert "always @*\n    if (SAVE) BAL = IQ;" in balloon
    assert re.search(r"assign (_\d+_) = RESTORE & BAL;", balloon) and re.search(r"assign (_\d+_) = RESTORE & _\d+_;", balloon)
    assert re.search(r"if \(_\d+_\) IQ <= 1'b0;\n    else if \(_\d+_\) IQ <= 1'b1;\n    else IQ <= D;", balloon)

    assert printed[YOSYS_READ["c"]].strip() == "ERROR: Can't resolve wire name IQ in RETDFF2P_X1."


def test_only_the_balloon_form_restores_the_saved_value(printed):
    assert [q_at(printed[RESTORE["a"]], step) for step in range(1, 7)] == list("011100")
    assert [q_at(printed[RESTORE["b"]], step) for step in range(1, 7)] == list("011101")


def test_forms_table(printed):
    boxes = "black box" if printed[BLACK_BOXES].count("(* blackbox =  1  *)") == 3 else "other"
    plain, balloon = body(printed[MODEL["a"]]), body(printed[MODEL["b"]])
    models = {
        "A": "flip-flop on CLK and D, SAVE and RESTORE unused" if "IQ <= D" in plain and not re.search("SAVE|RESTORE", plain) else "other",
        "B": "flip-flop, balloon latch, clear and preset" if all(part in balloon for part in ("if (SAVE) BAL = IQ;", "IQ <= 1'b0", "IQ <= 1'b1")) else "other",
        "C": "error" if printed[YOSYS_READ["c"]].startswith("ERROR:") else "model",
    }
    restored = {"A": q_at(printed[RESTORE["a"]], 6), "B": q_at(printed[RESTORE["b"]], 6), "C": "no model"}
    assert table("Form") == [[form, opensta(printed[REPORT[form.lower()]]), boxes, models[form], restored[form]] for form in "ABC"]


def test_signoff_wants_no_warning_and_checks_every_vector(printed):
    text = printed[SIGNOFF_HELP]
    assert "**liberty**: OpenSTA reads it with no warning; Yosys reads it;" in text
    assert "**logic**: through every input vector and state" in text


# CHECKS ON SAVE AND RESTORE

def paths(text):
    """{check: [RESTORE edge, CLK edge, library time, slack]} of report_checks' recovery and removal paths, in the note's words."""
    found = {}
    for path in text.split("Startpoint:")[1:]:
        check, clock = re.search(r"Endpoint: register \((\w+) check against (\w+)-edge clock clk\)", path).groups()
        restore = re.search(r"^\s+[-\d.]+\s+([-\d.]+) ([v^]) register/RESTORE", path, re.M)
        edge = re.search(r"^\s+([-\d.]+) ([v^]) register/CLK", path, re.M)
        library = float(re.search(rf"^\s+([-\d.]+)\s+[-\d.]+\s+library {check} time", path, re.M)[1])
        # A recovery time comes off the required time like a setup, and a removal time is added to it like a hold.
        limit = -library if check == "recovery" else library
        slack = re.search(r"^\s+([-\d.]+)\s+slack \(MET\)", path, re.M)[1]
        words = {"^": "rising", "v": "falling"}
        assert words[edge[2]] == clock
        found[check.capitalize()] = [f"{restore[1]} {words[restore[2]]}", f"{edge[1]} {clock}", f"{limit:.2f}", slack]
    return found


def widths(text):
    return dict(re.findall(r"^register/(\w+) \(high\)\s+([\d.]+)\s", text, re.M))


def test_opensta_and_openroad_read_the_checks_without_a_warning(printed):
    assert not COMPLAINT.search(printed[CHECKS_REPORT])
    assert printed[CHECKS_OPENROAD] == ""
    assert printed[DESIGN_OPENROAD].startswith("[ERROR ORD-2010] no technology has been read")
    assert "`[ERROR ORD-2010] no technology has been read`" in note()


def test_check_table(printed):
    library = reader.read(CASES / "retention_checks.lib")
    found = verilog.checks(library, "RETDFF2P_X1", 0.15)
    assert {key: round(value, 4) for key, value in found.items()} == {
        ("min_pulse_width", "SAVE", "SAVE", "rise"): 0.21, ("min_pulse_width", "RESTORE", "RESTORE", "rise"): 0.29,
        ("recovery_rising", "RESTORE", "CLK", "fall"): 0.17, ("removal_falling", "RESTORE", "CLK", "rise"): -0.02}
    rows = []
    for name, kind, pin in (("Recovery", "recovery_rising", "RESTORE"), ("Removal", "removal_falling", "RESTORE"),
                            ("High pulse", "min_pulse_width", "RESTORE"), ("High pulse", "min_pulse_width", "SAVE")):
        ((related, edge),) = [(key[2], key[3]) for key in found if key[:2] == (kind, pin)]
        groups = [group.kind for timing in library.one("cell", "RETDFF2P_X1").one("pin", pin).all("timing")
                  if timing.attributes["timing_type"] == kind for group in timing.groups]
        assert groups == [f"{edge}_constraint"]
        group = f"`{kind}` with `{edge}_constraint`" + f", related to {related}" * (related != pin)
        rows.append([name, pin, group, f"`{verilog.timing_check(kind, pin, related, edge, 'limit')}`"])

    timed = {check: f"{kind} path in group {group}" for check, group, kind in
             re.findall(r"Endpoint: register \((\w+) check .*\nPath Group: (\w+)\nPath Type: (\w+)", printed[ASYNCHRONOUS["rising"]])}
    unchecked = printed[WIDTHS].strip() == "" and printed[TO_SAVE].strip() == "No paths found."
    clocked = widths(printed[CLOCKED_WIDTHS["checks"]])
    opensta = [timed["recovery"], timed["removal"],
               *(f"{'not checked' if unchecked else 'checked'}, wants {float(clocked[pin]):g} once {pin} is a clock" for pin in ("RESTORE", "SAVE"))]
    assert table("Check") == [row + [cell] for row, cell in zip(rows, opensta)]


def test_path_table(printed):
    rows = [[f"CLK {edge}", check, *columns] for edge in ("rising", "falling") for check, columns in sorted(paths(printed[ASYNCHRONOUS[edge]]).items())]
    assert table("RESTORE set after") == rows


def test_pulse_width_of_a_pin_counts_only_beside_another_check(printed):
    assert widths(printed[CLOCKED_WIDTHS["checks"]]) == {"RESTORE": "0.29", "SAVE": "0.00"}
    assert widths(printed[CLOCKED_WIDTHS["widths"]]) == {"RESTORE": "0.00", "SAVE": "0.00"}
    assert "With `retention_widths.lib` it wants 0 of RESTORE too." in note()


# WHAT FORM C LEAVES OUT

def test_statetable_has_no_supply_and_no_row_for_restore_with_clock_high():
    inputs, rows = statetable()
    assert inputs == ["CLK", "D", "SAVE", "RESTORE"]
    assert len(rows) == 13
    for clock, data, save, restore in rows:
        if restore in ("H", "-"):
            assert clock == "L", f"a row has RESTORE {restore} with CLK {clock}"


def test_logic_check_leaves_clock_and_restore_high_out(printed):
    assert printed[LEGAL].strip() == 'legal = "!(CLK & RESTORE)"'


def test_library_has_the_checks_on_the_controls(printed):
    found = {tuple(line.split()[1:]) for line in printed[CHECKS].splitlines()}
    written = {("(D)", "setup_rising;"), ("(D)", "hold_rising;"), ("(CLK)", "min_pulse_width;")}
    controls = {("(SAVE)", "min_pulse_width;"), ("(RESTORE)", "min_pulse_width;"), ("(RESTORE)", "recovery_rising;"), ("(RESTORE)", "removal_falling;")}
    assert found == written | controls


def test_quoted_messages_are_printed(printed):
    everything = "\n".join(printed.values())
    quoted = [span for span in re.findall(r"`([^`\n]+)`", note()) if span.startswith(("Error", "ERROR", "Warning", "[WARNING"))]
    assert len(quoted) >= 6
    for message in quoted:
        pattern = ".*".join(map(re.escape, message.split("...")))
        assert re.search(pattern, everything), f"no command printed {message!r}"


def state_rows(text):
    """The rows of the RETDFF2P_X1 state table in a Liberty text, as lists of words."""
    cell = text[text.index("cell (RETDFF2P_X1)"):]
    table_text = re.search(r'statetable \("CLK D SAVE RESTORE", "IQ BAL"\) \{\s*table : "(.*?)";', cell, re.S)[1]
    return [row.replace("\\", "").replace(":", " : ").split() for row in table_text.split(",")]


def test_library_writes_the_form_of_the_note():
    case = state_rows((CASES / "retention_c.lib").read_text())
    assert len(case) == 13
    for path in sorted((ROOT / "lib").glob("ebb12_*.lib")):
        text = path.read_text()
        cell = text[text.index("cell (RETDFF2P_X1)"):]
        assert state_rows(text) == case, path.name
        assert "ff (" not in cell[:cell.index("pin (")] and 'retention_cell : "ret2p";' in cell
        restore = re.findall(r'related_pin : "RESTORE";\s*timing_sense : (\w+);\s*timing_type : (\w+);', cell)
        assert sorted(restore) == [("negative_unate", "combinational_fall"), ("positive_unate", "combinational_rise")], path.name
