# Whole-macro runs: operating point

A ten-access run of the whole macro took over four minutes, and almost all of it was the
operating point. With 2,700 kit devices and every cell forced by `.ic`, ngspice fell into dynamic
gmin stepping. The decks now start the transient with `uic`. Every storage node is still set by
`.ic`, the supplies start at their full value, and the reset from the power switch holds the
control until the first edge, so nothing else needs a consistent start. The same run then spent
about 30 s in the transient.

The times come from `signoff sim` of a ten-access scratch deck at tt on 2026-12-23.
