# model: pulse samples picked by rounding

The superposition reads each combined pulse response between two samples and
interpolates linearly. Its first version took the lower sample index as
`int'(x)`, which rounds in SystemVerilog, so from half a sample on it read the
next segment with a negative fraction. With the 25 ps samples of the hand-made
case this hid well, because the error is a fraction of one sample step.

`tests/test_model_runner.py::test_single_sample_pulse_gives_the_bits` showed it.
A pulse of one 500 ps sample falls linearly to zero over the UI, so halfway
through every bit the CTLE output must read half the bit's level, and the model
gave zero there. The index is now truncated (`$rtoi`, the position is never
negative), and the test passes.

An earlier form of the same function returned zero at every instant. Its loop
variables were declared with initialisers inside the loops. Declaring them at
the head of the function fixed it. A small Verilator 5.046 case with
initialised declarations inside a loop did not reproduce the fault, so its
cause is not isolated, and the model's hot loops keep their declarations at the
head of each function.
