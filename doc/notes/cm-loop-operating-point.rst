A lone operating point far from the cmfb level failed to converge
=================================================================

The first cmloop bench bisected the DC level on cmfb with one op a step. At
tt the op at 2.2406 V failed ("timestep too small") after those at 2.1, 2.6
and 2.35 V had converged, although the same op converged when run first.

Cause. One millivolt on cmfb moves the outputs by more than a volt, so every
bisection step but the last few puts an output near a rail, and the solution
found there depends on where Newton starts.

Fix. The level is set in a single op by a bench servo: a VCVS of gain 1000 on
the output common mode less vset drives cmfb through the 1e11 H inductor,
which isolates it from 1 kHz up. The bench still voids its run when an output
is more than 50 mV from vset, and the output common mode at tt sits 0.07 mV
from vset.

At slow_cold (ss, -40 C) the op with the servo still failed in the first full
run. The decks now set `.option noopiter`, which goes straight to gmin
stepping, and the op converges at every corner.
