# Ground sweep of pin vss

values.csv holds the lines of the tt and ss_cold corners, with 0.3 to 0.5 nH on vss, copied from
the spec/values.csv that this command, the first sweep of `make ground-sweep`, left in its run
folder:

    signoff sim -j 3 --samples 0 --at lsupply=1n signoff/lialna.toml package --corner tt,ss_cold,ff_cold --out build/signoff/lialna.sim.ground_vss --at lvss=0,0.1n,0.2n,0.25n,0.3n,0.35n,0.4n,0.45n,0.5n,0.6n,0.7n,0.75n,1n,1.5n,2n,3n

vss_deg stays at 0.25 nH. Read line by line, the record holds mu above 1 up to 0.35 nH at tt
(0.996669 at 0.4 nH) and up to 0.4 nH at ss_cold (0.994148 at 0.45 nH), with at least 12.68 dB
of gain throughout.
