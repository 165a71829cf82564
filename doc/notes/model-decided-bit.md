# model: decided bit taken from the nearest cursor peak

The model checks its own data decisions against the transmitted bits and
reports the misses as `model_decision_errors`. It first took the decided bit
as the one whose main cursor peak lay nearest the sampling instant. On the
tt parameter file that the `model` bench's characterisation wrote
(schematic), a `powerup` run on the short channel counted 107,463 misses in
636,728 decisions while the logic's PRBS checker counted no error in
215,584 bits. The CDR there settles 0.31 UI before the peak of the combined
pulse, and its dither carries the instant past half a UI, where the nearest
peak belongs to the next bit.

The decided bit is now the one whose combined response contributes most at
the instant, which is the bit the slicer must resolve whatever the lock
point. The same run then counted 7 misses and the long channel 30. None of
them fall in traffic, because the counts stay the same with 20,000 or
200,000 UI of it.
