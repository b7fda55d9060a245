POMIR calnoise: scatter of the values held by repeated M2 calibrations with white noise in series with INP

.include calnoise_block.sp

.param vtg=2.5 vdd=5.0 vddl=1.8

* INN less INP, which M2 holds at the frozen error
eheld held 0 inn inp 1

.save v(held) v(ca) v(cb)
