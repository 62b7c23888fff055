# Reference netlists

These six netlists are generated files. They are the output of `make netlist` (xschem 3.4.7
with the kit's xschemrc, each cell netlisted as a subcircuit) on the schematics of commit
cb33396, copied unchanged from `build/netlist/`, taken before the cells were redrawn with
wires. `phases.spice` and `pwm_switch.spice` were taken again on the schematics of commit
d44189c, after the intended change to those two cells: the fifth delay gate before the DAC
select falls (`xp2late5`) and the wider test-mode gates (NMOS 20u in 4 fingers, PMOS 40u in 8).
Against the earlier references those two differ in these device lines only.
`phases.spice` was taken once more after its kit delay gates were replaced: two `buf_1` before
each bottom-plate buffer (`xp1delay1`, `xp1delay2`, `xp2delay1`, `xp2delay2`) and chains of
`inv_1` into `inv_16` pairs in place of the late gates (`xp1late1` to `xp1late14`, `xp2late1` to
`xp2late18`).

`tests/test_schematics.py` netlists every schematic in `sch/` again and compares it with its
reference here. The comparison ignores comment lines (the `** sch_path` line, which names the
checkout that made the file, and `*.PININFO`) and the order of the device lines.

To take a new reference after an intended change to a cell's circuit, run `make netlist` and
copy that cell's netlist here, naming the commit in this file.
