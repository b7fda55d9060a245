* POMIR frame schedule at 250 kHz

* Sequencer counts, as in rtl/pomir_sequencer.sv
.param start_a=25 start_b=30 cal=25 gap=2 drive=194 settle_start=139 settle=5 settle_level=14
.param clock_period=4u

* Start frame from the reset release at 38 us
* The synchroniser and the idle cycle put phi1 on the fourth clock edge after the release, at 53 us.
.param t_m1=53u
.param t_m1_end={t_m1 + start_a * clock_period}
.param t_m2={t_m1_end + gap * clock_period}
.param t_m2_end={t_m2 + start_b * clock_period}
.param t_m3={t_m2_end + gap * clock_period}
.param t_valid={t_m3 + settle_start * clock_period}

* First regular frame
.param t_m3_end={t_m3 + drive * clock_period}
.param t_m3_next={t_m3_end + (2 * cal + 3 * gap) * clock_period}
.param t_valid_next={t_m3_next + settle * clock_period}

* Readings 19.5 us after valid rises in the first M3
.param t_read={t_valid + 19.5u}

* Two-level start frame, which calibrates level L after level H, and the frames that follow it
.param t_m1_low={t_m2_end + gap * clock_period}
.param t_m2_low_end={t_m1_low + (start_a + gap + start_b) * clock_period}
.param t_m3_two={t_m2_low_end + gap * clock_period}
.param frame_period={(2 * cal + 3 * gap + drive) * clock_period}
