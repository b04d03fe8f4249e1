# Whole-macro benches: failures met

Figures in this note come from `signoff sim` runs of the named benches on the schematic (no layout exists yet), at the corner given, on the cells as they stood when the paragraph was written. The README's table holds the figures of the latest whole run.

Discharge runs stepped at 20 ps. The first discharge deck ran `tran 20p 1u`, and ngspice takes the
smaller of the print step and a fiftieth of the span as its largest step, so every run took 50,000
points and 3.5 minutes. The decks now give a 0.5 ns print step and a 2 ns largest step, and the
timestep control still resolves the first nanoseconds. One run takes about 8 s, with the same peak
to 5 mV.

Discharge raw files of 1 GB. The stress figure needs every MOS terminal over the whole run, and
`save all` also keeps the seven inner nodes of every PSP instance. The deck now writes its expanded
netlist, asks scripts/stress.py for the terminal nodes, and saves only those (1.2 MB a run).

Idle current from a supply ramp. The first static-current bench ramped VDD and VDDL over 100 us so
that the clamps would not fire, and at tt it stopped with "timestep too small" in a forward model at
63 us, while the detector and level shifters were crossing their thresholds. The bench now starts
from the operating point with the supplies on, where the clamp timers sit at VDD, and takes the
current as the average of a 20 us to 30 us window of a transient.

Operating point with a pad on a rail. With the idle pads of the mux bench resting at 0 V, the
operating point failed at ss and -40 C (gmin and source stepping both), and it converged with them
at mid-supply. The bench starts the idle pads at mid-supply and lets them switch from 0.3 us on,
well before the first window in which AOUT is judged.
