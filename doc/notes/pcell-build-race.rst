Device cells missing when two layout builds ran side by side
============================================================

With two circuit faults in signoff/sorrel_trip.toml, each rebuilding the
drawn preamp in its own copy of the project, two `make layout` runs can
overlap. When three copies were built at once, one KLayout run stopped on
"FileNotFoundError ... pnpMPA_code.py", exited 0 and wrote no device cell,
and Magic then failed on an empty list of cells. Four clones built side by
side showed it again (two of the four wrote no cell, on via_stack_code.py).

Cause. The kit's PCell library preprocesses each of its modules into the
temporary folder under a fixed name (MODULE_pre.py), imports it and removes
it, so one run removes the file that another is about to import. On a failed
import it calls sys.exit(1), which KLayout's batch mode ends with status 0.

Fix. The Makefile gives each build its own temporary folder
(build/layout/tmp, inside the copy) and fails the build when no device cell
was written. The same four clones built side by side then wrote all 42 cells
each.
