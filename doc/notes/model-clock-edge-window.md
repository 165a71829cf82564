# Model characterisation: one clock edge a code window

The clock deck holds each interpolator code for 2 ns and first timed the
edge that fell inside the second nanosecond. Over the 64 codes every clock
passes through every phase, so for some code an edge sits on the window's
boundary, and a picosecond of drift puts two edges or none inside it. The
clean run at tt happened to pass. With the edge mixer turned the wrong way
(the planted fault `circuit_model_edge_rotation`), code 22 of the edge clock
found two edges and the `model` bench stopped at tt.

The deck now times the first edge at least 1 ns after each code change and
fails only when none comes within 1.1 ns of that point. The tests in
`tests/test_model_characterise.py` cover a missing edge.
