* WHOLE-MACRO SOLVER OPTIONS
* Trapezoidal integration at trtol 7, reltol 5e-3 and vntol 1e-4 needs about half the Newton iterations
* of gear at reltol 2e-3. make options-compare holds the function bench at these options against gear at
* reltol 1e-4.
.option klu method=trap trtol=7 reltol=5e-3 abstol=1e-10 vntol=1e-4
.param tight = 0
.csparam tight = {tight}
