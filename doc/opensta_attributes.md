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

## Checks on SAVE and RESTORE

CLK must be low while RESTORE is high, and the library tells static timing so with two checks of RESTORE against CLK. RESTORE's falling edge must come at least a recovery time before CLK rises, and its rising edge at least a removal time after CLK falls. SAVE and RESTORE each have a least high pulse as well. The characteriser writes each check as a Liberty timing group on the constrained pin, and the timed Verilog model carries it as the check in the table below, with its limit read at 150 ps.

`retention_checks.lib` is `retention_c.lib` with the four groups added. Its values are made up, so the numbers below show how OpenSTA reads and applies the tables and not how the cell performs. `retention_design.v` holds one RETDFF2P_X1 whose CLK comes from a clock port, whose D, SAVE and RESTORE come from input ports and whose Q drives an output port. `retention_design.sdc` clocks CLK with a period of 10 ns, sets D, SAVE and RESTORE 1 ns after CLK rises, and gives the clock and the inputs 0.15 ns transitions so that OpenSTA reads each table at its middle entry. `retention_design.tcl` reads the netlist and the constraints. `retention_clocks.sdc` adds a clock with a period of 20 ns and a 0.15 ns transition on SAVE and another on RESTORE, and `retention_widths.lib` keeps the two pulse widths but leaves out the recovery and the removal.

```sh
echo 'read_liberty tests/cases/retention_checks.lib; report_lib_cell retention_checks/RETDFF2P_X1' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_checks.lib' | openroad -no_init -no_splash
echo 'read_liberty tests/cases/retention_checks.lib; source tests/cases/retention_design.tcl' | openroad -no_init -no_splash
echo 'read_liberty tests/cases/retention_checks.lib; source tests/cases/retention_design.tcl; report_checks -path_group asynchronous -path_delay min_max' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_checks.lib; source tests/cases/retention_design.tcl; set_input_delay 1 -clock clk -clock_fall [get_ports restore]; report_checks -path_group asynchronous -path_delay min_max' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_checks.lib; source tests/cases/retention_design.tcl; report_checks -to register/SAVE -path_delay min_max' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_checks.lib; source tests/cases/retention_design.tcl; report_check_types -min_pulse_width -verbose' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_checks.lib; source tests/cases/retention_design.tcl; read_sdc tests/cases/retention_clocks.sdc; report_check_types -min_pulse_width -max_count 4' | sta -no_init -no_splash
echo 'read_liberty tests/cases/retention_widths.lib; source tests/cases/retention_design.tcl; read_sdc tests/cases/retention_clocks.sdc; report_check_types -min_pulse_width -max_count 4' | sta -no_init -no_splash
```

| Check | Pin | Liberty timing group | Verilog model | OpenSTA 3.1.0 |
|---|---|---|---|---|
| Recovery | RESTORE | `recovery_rising` with `fall_constraint`, related to CLK | `$recovery(negedge RESTORE, posedge CLK, limit);` | max path in group asynchronous |
| Removal | RESTORE | `removal_falling` with `rise_constraint`, related to CLK | `$removal(posedge RESTORE, negedge CLK, limit);` | min path in group asynchronous |
| High pulse | RESTORE | `min_pulse_width` with `rise_constraint` | `$width(posedge RESTORE, limit);` | not checked, wants 0.29 once RESTORE is a clock |
| High pulse | SAVE | `min_pulse_width` with `rise_constraint` | `$width(posedge SAVE, limit);` | not checked, wants 0 once SAVE is a clock |

OpenSTA reads the file without a warning and lists the four checks among the cell's arcs. OpenROAD reads it without a word as well, but stops on the design with `[ERROR ORD-2010] no technology has been read`, since its link_design wants a LEF that these cases do not have. We therefore ran the design with sta only.

```text
 SAVE -> SAVE
  width
  ^ -> v
 RESTORE -> RESTORE
  width
  ^ -> v
 CLK -> RESTORE
  recovery
  ^ -> v
 CLK -> RESTORE
  removal
  v -> ^
```

OpenSTA times the recovery and the removal as paths from the restore port in the path group asynchronous. The table below gives both paths with RESTORE set 1 ns after CLK rises, as in `retention_design.sdc`, and then 1 ns after CLK falls. The library time is the table's middle entry. OpenSTA takes the recovery against the first rise of CLK after the edge that launches RESTORE, and the removal, like a hold, against the fall one period before the first fall after that edge. With RESTORE set after CLK rises, the removal thus compares a rise at 11 ns with the fall at 5 ns and passes, although CLK is high from 10 to 15 ns. With RESTORE set after CLK falls, it compares the rise with the fall that launched it.

| RESTORE set after | Check | RESTORE edge (ns) | CLK edge (ns) | Library time (ns) | Slack (ns) |
|---|---|---|---|---|---|
| CLK rising | Recovery | 1.00 falling | 10.00 rising | 0.17 | 8.83 |
| CLK rising | Removal | 11.00 rising | 5.00 falling | -0.02 | 6.02 |
| CLK falling | Recovery | 6.00 falling | 10.00 rising | 0.17 | 3.83 |
| CLK falling | Removal | 6.00 rising | 5.00 falling | -0.02 | 1.02 |

Neither pulse width is checked in the design. report_check_types prints nothing for `-min_pulse_width`, and report_checks finds no path to SAVE, since OpenSTA checks a pulse width only on a pin that a clock reaches and SAVE and RESTORE are data here. With a clock on each, OpenSTA wants 0.29 ns of RESTORE, the middle entry of its table, but 0 of SAVE, whose table has the same form. With `retention_widths.lib` it wants 0 of RESTORE too. OpenSTA 3.1.0 thus uses a pin's pulse width table only where the pin also has a check against another pin, as RESTORE has its recovery and removal. A recent copy of the OpenSTA sources, which we read but did not build, evaluates check tables only at pins where such a check starts or ends, which fits. SAVE has no other check, so only the Verilog model's `$width` checks its pulse, in simulation.

## What form C leaves out

- The power-down. The table has no VDD among its inputs and assumes that VDD is up. IQ is lost while VDD is off, and only power_down_function on Q hints at that, which both tools drop.
- The order of the controls. CLK must be low while RESTORE is high, and SAVE must be held low while VDD is off or ramping. SAVE and RESTORE must not rise together, and where IQ and BAL differ with both high the table gives both as unknown (X). The table simply has no row with RESTORE high and CLK high or rising. The recovery and removal checks of RESTORE carry the first rule in part, as the next item says, and no Liberty group carries the others, so a tool that reads the library has nothing to check them against. signoff's logic check leaves CLK and RESTORE both high out as well.
- Timing on the controls. RESTORE to Q is a `combinational_rise` arc for Q rising and a `combinational_fall` arc for Q falling, which OpenSTA times as paths from a rising RESTORE only. The characteriser writes the recovery and the removal of RESTORE against CLK and the high pulses of SAVE and RESTORE, as the section "Checks on SAVE and RESTORE" describes. The recovery and the removal each tie one edge of RESTORE to one edge of CLK, so neither sees CLK rise in the middle of a long RESTORE pulse, and the removal lets through a RESTORE that is set after CLK rises and so rises while CLK is high. OpenSTA checks the pulse of RESTORE only where a clock reaches it, and that of SAVE not even then, since SAVE has no other check. The library has no check of SAVE against CLK. The command below lists the library's setup, hold, recovery, removal, pulse width, nochange and skew checks by pin.
- The supply of each figure. Leakage and energy are the sum over VDD and VDDB, and the library gives no `related_pg_pin`.
- The energy of a save that turns the balloon over. SAVE's tables are taken with the balloon at Q's level already, since no `when` can name the balloon.
- A model for synthesis. Yosys can read form C only as a black box, so a Yosys flow sees RETDFF2P_X1 with no function at all.

```sh
awk '/^ *pin \(/ {pin = $2} /timing_type : (setup|hold|recovery|removal|min_pulse|nochange|skew)/ {print pin, $3}' lib/ebb12_*.lib | sort | uniq -c
grep legal signoff/ebb12.toml
```
