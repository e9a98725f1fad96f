# Package bench without wire inductance

These tables are ngspice output, copied from the run folders of three commands at tt on the first
drawn core (Lg 7.1 nH), before the bypass was damped and the stage and bias were redrawn:

    signoff sim signoff/lialna.toml package --corner tt --samples 0 --at lsupply=0 --at lground=0
    signoff sim signoff/lialna.toml sparam --corner tt --samples 0
    signoff sim signoff/lialna.toml gain --corner tt --samples 0

Each folder holds the files that its bench writes with wrdata. The package run with no wire
inductance must give the sparam and gain figures, which the tests of benches/measure.py check.
