POMIR levels_static: both levels calibrated in turn, then held in M3 at each level

.include ../cells/pomir.spice
.include board.sp

.param vtg=3.5 vtg_low=1.0 rtd=128 vdd=5.0 vddl=1.8

.include level_states.sp

.control
* Switch off ngspice's transient fallback, so that a point that fails to converge voids the run
optran 1 1 1 0 0 0
.include level_points.sp
.endc

.end
