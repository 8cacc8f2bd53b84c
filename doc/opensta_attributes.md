# Retention attributes in OpenSTA and Yosys

RETDFF2P_X1 keeps its register's state in a balloon latch on VDDB from SAVE to RESTORE. Its Liberty carries four retention attributes, as the specification asks. The cell names its retention class in `retention_cell`, the VDDB pg_pin has `pg_type : backup_power`, SAVE has `retention_pin (save, "0")` and `related_power_pin : VDDB`, RESTORE has `retention_pin (restore, "0")`, and Q has `power_down_function : "!VDD + VSS"`. The second value of retention_pin is the level at which the pin does nothing.

We read small hand-written libraries of one RETDFF2P_X1 each with the tools below, from the project's root. Their files are in `tests/cases`. A garbled value that a tool reports shows that the tool parses the attribute, and one that it passes silently shows that it drops it.

| Tool | Version | Command |
|---|---|---|
| OpenSTA | 3.1.0 | `sta -version` |
| OpenROAD | 26Q2, holding OpenSTA 3.1.0 | `openroad -version` and `puts [sta::version]` |
| Yosys | 0.69 | `yosys -V` |

```sh
sta -version
openroad -version
echo 'puts [sta::version]' | openroad -no_init -no_splash
yosys -V
```

## The four attributes

`retention_c.lib` holds all four attributes. `retention_garbled.lib` has `power_down_function : "!VDD + + X"` and `retention_pin (bogus, "7")` on both pins, and `retention_pg_type.lib` has `pg_type : nokit_power` on VDDB. As a control, `retention_function.lib` garbles the function of Q to `"IQ + + X"`, which OpenSTA reports as `Error: 1131 ... function syntax error` and Yosys as `ERROR: Can't resolve wire name X`. Both tools therefore check the expressions they read.

```sh
echo 'read_liberty tests/cases/retention_c.lib; report_lib_cell retention_c/RETDFF2P_X1' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_garbled.lib; report_lib_cell retention_garbled/RETDFF2P_X1' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_pg_type.lib' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_function.lib' | sta -no_init -no_splash
yosys -q -p 'read_liberty -lib tests/cases/retention_c.lib; write_verilog -blackboxes'
yosys -q -p 'read_liberty tests/cases/retention_a.lib; write_verilog'
yosys -q -p 'read_liberty tests/cases/retention_garbled.lib; write_verilog'
yosys -q -p 'read_liberty tests/cases/retention_pg_type.lib; write_verilog'
yosys -q -p 'read_liberty tests/cases/retention_function.lib'
```

| Attribute | OpenSTA, clean | OpenSTA, garbled | report_lib_cell | Yosys read_liberty |
|---|---|---|---|---|
| retention_cell | no warning | no probe, any string is valid | not shown | dropped |
| pg_type : backup_power | no warning | error, so parsed | VDDB as power, like VDD | dropped |
| retention_pin | no warning | passes, so dropped | not shown | dropped |
| power_down_function | no warning | passes, so dropped | not shown | dropped |

OpenSTA reads the clean file without a warning. It reports the bad pg_type as `Error: 1291 ... unknown pg_type`, so it parses pg_type, yet report_lib_cell lists VDDB as `power`, the same as VDD, and does not tell the backup supply from the primary one. The garbled power_down_function and retention_pin values pass without a word, and report_lib_cell prints the same cell for the garbled file as for the clean one. Nothing that OpenSTA prints shows retention_cell, and we count it as dropped too.

Yosys reads `retention_a.lib` and the garbled files without a complaint and ignores all four attributes. It makes ports of the signal pins only, so RETDFF2P_X1 comes out with CLK, D, Q, SAVE and RESTORE and no VDDB. It keeps the area and the pin capacitances as Verilog attributes but no retention attribute, and the garbled files give the same model as the clean `retention_a.lib`.

OpenROAD holds the same OpenSTA and gives the same results in its own message format, for example `[WARNING STA-1130]` for form B below.

```sh
echo 'read_liberty tests/cases/retention_c.lib' | openroad -no_init -no_splash
echo 'read_liberty tests/cases/retention_b.lib' | openroad -no_init -no_splash
```

## Forms of the state

Liberty can hold the register's state in three forms, and each of our three files has the four attributes.

- Form A (`retention_a.lib`) is DFF_X1's `ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }` and says nothing of SAVE or RESTORE.
- Form B (`retention_b.lib`) is the balloon form that Yosys's read_liberty supports. A `latch (BAL, BALN) { enable : "SAVE"; data_in : "IQ"; }` holds the balloon, and the ff adds `clear : "RESTORE & !BAL"`, `preset : "RESTORE & BAL"`, `clear_preset_var1 : L` and `clear_preset_var2 : H`.
- Form C (`retention_c.lib`) is a `statetable ("CLK D SAVE RESTORE", "IQ BAL")` with `function : "IQ"` on Q.

```sh
echo 'read_liberty tests/cases/retention_a.lib; report_lib_cell retention_a/RETDFF2P_X1' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_b.lib; report_lib_cell retention_b/RETDFF2P_X1' | sta -no_init -no_splash
for form in a b c; do yosys -q -p "read_liberty -lib tests/cases/retention_$form.lib; write_verilog -blackboxes"; done
yosys -q -p 'read_liberty tests/cases/retention_b.lib; write_verilog'
yosys -q -p 'read_liberty tests/cases/retention_c.lib'
yosys -q -f liberty tests/cases/retention_a.lib -s tests/cases/restore.ys
yosys -q -f liberty tests/cases/retention_b.lib -s tests/cases/restore.ys
```

`restore.ys` clocks a 1 into the register, saves it, clocks a 0 in and raises RESTORE, and prints Q at each step. The cell then drives Q from the balloon, which holds the saved 1.

| Form | OpenSTA | Yosys read_liberty -lib | Yosys read_liberty | Q after the restore |
|---|---|---|---|---|
| A | no warning | black box | flip-flop on CLK and D, SAVE and RESTORE unused | 0 |
| B | Warning 1130 for clear and preset | black box | flip-flop, balloon latch, clear and preset | 1 |
| C | no warning | black box | error | no model |

OpenSTA reads form B with `Warning 1130: ... clear references unknown port BAL` and the same for preset. On form C it lists IQ and BAL as internal pins of direction `unknown` and keeps the CLK to Q arcs.

```text
 Q output function=IQ
 IQ unknown
 BAL unknown

Timing arcs
 CLK -> Q
  Reg Clk to Q
```

Yosys reads form C with `-lib` only. Without it, it stops with `ERROR: Can't resolve wire name IQ`.

We write RETDFF2P_X1 in form C. signoff's liberty check wants OpenSTA to read the library with no warning, which rules form B out. Its logic check runs the transistors against the Liberty function through every input vector and state, restores included, which rules form A out. Form A says that Q holds through a restore, where the cell takes the balloon's value. A run of the logic check on a copy of the project whose library had form A failed after a RESTORE with "the model says 1", and a run with form C passed.

```sh
signoff help models | grep -E '^- \*\*(logic|liberty)\*\*'
```

## What form C leaves out

- The power-down. The table has no VDD among its inputs and assumes that VDD is up. IQ is lost while VDD is off, and only power_down_function on Q hints at that, which both tools drop.
- The order of the controls. CLK must be low while RESTORE is high, and SAVE must be held low while VDD is off or ramping. SAVE and RESTORE must not rise together, and where IQ and BAL differ with both high the table gives both as unknown (X). The table simply has no row with RESTORE high and CLK high or rising, and no Liberty group in the library carries either rule, so a tool that reads it has nothing to check a design against. signoff's logic check leaves CLK and RESTORE both high out as well.
- Timing on the controls. RESTORE to Q is a `combinational_rise` arc for Q rising and a `combinational_fall` arc for Q falling, which OpenSTA times as paths from a rising RESTORE only. The library gives no setup, hold, recovery, removal or pulse width check on SAVE or RESTORE. Its only checks are the setup and hold of D and the pulse width of CLK. The command below lists the library's setup, hold, recovery, removal, pulse width, nochange and skew checks by pin, so a check on SAVE or RESTORE would show there.
- The supply of each figure. Leakage and energy are the sum over VDD and VDDB, and the library gives no `related_pg_pin`.
- The energy of a save that turns the balloon over. SAVE's tables are taken with the balloon at Q's level already, since no `when` can name the balloon.
- A model for synthesis. Yosys can read form C only as a black box, so a Yosys flow sees RETDFF2P_X1 with no function at all.

```sh
awk '/pin \(/ {pin = $2} /timing_type : (setup|hold|recovery|removal|min_pulse|nochange|skew)/ {print pin, $3}' lib/ebb12_*.lib | sort | uniq -c
grep legal signoff/ebb12.toml
```
