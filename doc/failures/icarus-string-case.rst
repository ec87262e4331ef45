Parameter names in a string case statement
==========================================

A small Icarus probe of the model's parameter reader matched each name with a ``case``
statement on the string. Icarus 13.0 compiled it, but at run time ``vvp`` printed
``%cmp/u operand width mismatch``, the name ``tnf`` landed in the first item (``vdd``) and an
unknown name raised no error.

Fix: the model keeps the names in a string array and looks them up with a loop and ``==``, which
Icarus compares correctly. The reader reads the example file and refuses the garbled,
missing-name, unknown-name and repeated-name copies beside it (tests/test_model.py).
