# Where the datasheet finds its figures

`report.json` of a sign-off run holds only the worst value of each row
(`figures`, `spec.ROW`) and each binding row's status, with the pending
reason of a pending row. Stretch rows appear only as notes. The value at
each corner comes from `spec/values.csv` in the same folder, one line for
every value a run printed (the `ctle` deck prints each peaking figure once
for each monitor clock state, and a mismatch sample is `tt sample 3`).
`spec/table.md` gives every row's status in the configuration's order, so
`scripts/datasheet.py` checks it against the rows it reads from
`signoff/NAME.toml` before it trusts either.

Figures that no row holds (settling times, the lane's energy by block, the
model's power-up time and assumed metastability band) are read from the
bench's own log in its run folder, `spec/BENCH/CORNER/command.log` for a
command bench and `run.log` or `post.log` for a deck. A figure printed twice
with different values there is refused, because the datasheet could not
say which one it shows.

For kind `models` the `netlist` column of `values.csv` says `configured`
or `schematic` whatever the bench simulates, so the datasheet takes the
source of a figure from the last words of the row's `about` text and the
drawn blocks from the `[[cell]]` entries with a `layout`, limited to the
cells that the bench lists.
