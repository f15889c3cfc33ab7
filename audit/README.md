# audit/: independent audits of what we ship
`libaudit [--lib F] [--cell C]` re-simulates every Liberty entry type (lib/*.lib) on a bench of its
own, with its own Liberty reader (libaudit_liberty.tcl); tests/libaudit_listed holds its FAIL lines
to tests/unmet.txt. `klayout -b -r kit_xor.py` XORs every cell against every kit hd cell (none may
equal one). Both run from tests/run.
Reads lib/*.lib, build/cells/ netlists and GDS, $PDK_ROOT; writes build/libaudit/ and a report file.
Never shares code with char/ (the characterisation it audits): tests/audit_independent fails when a
file here names char/.
