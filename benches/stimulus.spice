* The stimulus of the receiver's specification, shared by every bench (locked: the project
* keeps an equal copy). Benches .include it and take ibg and amp from signoff.
*
* The photodiode is a current source from PH to VSS beside its junction capacitance:
*   Cpd ph 0 {cj}
*   Iph ph 0 DC {ibg} ...     (photocurrent leaves PH)
* The pulse train starts at t_start, after the operating point with background alone;
* the 16 judged cycles are the first 16 pulses. Light edges take t_edge.
* OUT drives cl_out and is high while light pulses. A cycle runs from one pulse's leading
* edge to the next. It is good when OUT is below out_lo*vdd at its leading edge, rises above
* out_hi*vdd before the pulse's trailing edge + t_dmax, falls below out_lo*vdd before the next
* leading edge, and crosses vdd/2 no other time. Every crossing of vdd/2 is an edge.

.param cj = 0.5p
.param fpulse = 35k
.param duty = 0.25
.param ncycles = 16
.param t_start = 100u
.param t_edge = 200n
.param cl_out = 1p
.param out_hi = 0.9
.param out_lo = 0.1
.param t_dmax = 7u

* Tape leakage: pulses at leak_frac of the full amplitude, amp_full * ibg.
.param amp_full = 4
.param leak_frac = 0.02

* Moving background: a 200 Hz sawtooth from saw_lo*ibg up to saw_hi*ibg over
* (1 - saw_fall)/fsaw, back down over saw_fall/fsaw. Its pulses have amplitude
* amp * saw_hi * ibg, so every pulse stays within 1x to 4x of the background under it.
* Judged over one whole sawtooth period after t_start.
.param fsaw = 200
.param saw_lo = 1
.param saw_hi = 2
.param saw_fall = 0.1

* Phase match is judged from f_lo to f_hi.
.param f_lo = 10
.param f_hi = 1k
