Layout helper hid Tcl's array command
=====================================

The single-finger strip helper was first named ``array``. Built alone, ``mixin`` and
``opamp`` came out right, but ``make layout`` with every cell stopped in ``quad``, whose
gate wiring calls Tcl's own ``array names``: the new procedure had replaced the built-in
command for the whole script.

Fix: the helper is named ``strip``. Every cell is built in one batch Magic session by
``make layout``, which is how the script is checked after each change.
