Fault build lost a PCell module
===============================

A clean-clone CI run (commit 657aed6) failed the faults check of the core configuration: the
copy with the wide S_rst could not be built, because ``python3 -m layout.core`` stopped with
``FileNotFoundError`` on the kit's via_stack module. The run before it, with the same layout
scripts, had built both fault copies.

Cause: the kit's PCell library preprocesses some of its modules into the temporary folder under a
fixed name (``via_stack_code_pre.py``), loads that file and deletes it. The faults check builds its
two copies at the same time, so one build can delete the file while the other is loading it.

Fix: the Makefile gives each core build its own temporary folder (``TMPDIR`` set to build/tmp of
that copy), so the two builds never share the file.
