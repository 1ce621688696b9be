============
Design notes
============

Each note gives a design failure met, its cause and its fix.

1. ac bench printed nothing from its vctrl sweep
================================================

Cause: vectors made with ``let`` belong to the plot that is current, and each
``ac`` run makes a new plot, so the loop counter vanished after the first
point. Fix: the sweep runs over a ``foreach`` list and recomputes the control
voltage from a shell variable after each analysis.

2. First-cut chain short of transimpedance
==========================================

The first schematic chain of rgc, vga and ssf reached 69.0 dBΩ at ss_cold
(−40 °C) and 91.2 dBΩ at ff_hot (105 °C) at maximum gain, against the
specification's 97 dBΩ (ac bench, schematic). Cause: too little gain in the
first sizing of the stages. Fix: the stages were resized, and the ac bench
now reads 98.3 to 103.5 dBΩ over every corner and temperature, with phase
from −8.1 to +0.5° at the regulated points (``signoff run``, schematic).
