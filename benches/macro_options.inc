* WHOLE-MACRO SOLVER OPTIONS
* ngspice sets trtol to 1 for any circuit with XSPICE devices (the engine and its bridges), so the trtol
* here applies only to a deck without them. Trapezoidal integration at reltol 5e-3 needed about 40 % fewer
* Newton iterations but stopped with "timestep too small" at ss (calibrate at 98 ns and 219 ns), so these
* decks stay on gear. make options-compare holds the function bench at these options against gear at
* reltol 1e-4.
.option klu method=gear trtol=20 reltol=2e-3 abstol=1e-10 vntol=1e-5
.param tight = 0
.csparam tight = {tight}
