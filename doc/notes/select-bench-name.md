# Select bench shadowed the standard select module

## Cause

Bench scripts run as `python3 bench/NAME.py`, which puts bench/ first on sys.path. Once the select bench was saved as bench/select.py, the `import select` inside Python's subprocess module loaded the bench instead of the standard module, and every bench that starts ngspice stopped with an AttributeError (seen on the mux bench at ss).

## Fix

The script is bench/selection.py and the bench keeps the name `select` in the configuration. A bench file must not take the name of a standard module that subprocess or numpy imports.
