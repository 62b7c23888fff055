# Reference netlists

These six netlists are generated files. They are the output of `make netlist` (xschem 3.4.7
with the kit's xschemrc, each cell netlisted as a subcircuit) on the schematics of commit
cb33396, copied unchanged from `build/netlist/`. Each was taken before the cells were redrawn
with wires.

`tests/test_schematics.py` netlists every schematic in `sch/` again and compares it with its
reference here. The comparison ignores comment lines (the `** sch_path` line, which names the
checkout that made the file, and `*.PININFO`) and the order of the device lines.

To take a new reference after an intended change to a cell's circuit, run `make netlist` and
copy that cell's netlist here, naming the commit in this file.
