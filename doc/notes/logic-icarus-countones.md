# Icarus miscounts $countones inside offset_cal

The RTL equivalence test of the offset search (`tests/test_offset_cal_rtl.py`)
first showed more ones than decisions in Icarus 13: the first trial of five
decisions read 5, 5, 7, 6 and 6 where the recorded decisions held 2, 2, 4, 3
and 3. Verilator gave the right counts from the same sources. The count was
`$countones` of one element of the slicers' decision array, indexed by the
loop variable inside `always_ff`.

We count with a small function over the eight bits instead, in `offset_cal`
and `eye_scan`, and every array that combinational logic reads (decisions,
trial codes, trim registers) is now a packed array. Icarus and Verilator
then agree, and the test compares every trial decision for decision.
