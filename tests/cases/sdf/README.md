# SDF check cases

`tiny.lib` and `tiny.v` were written for `tests/test_sdf.py`. The library holds one xnor2_1 with made-up 3 by 3 tables whose corners all differ, and the netlist chains two of them, so the first one drives a pin of the second.

`tiny.sdf`, `write.out` and `read.out` are generated from them by

```
PYTHONPATH=src python3 -m tundra_arcs.checks.sdf --liberty tests/cases/sdf/tiny.lib --netlist tests/cases/sdf/tiny.v --top tundra_sdf_tiny --sdf tests/cases/sdf/tiny.sdf
```

and the tests garble copies of them.
