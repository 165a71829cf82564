| Pin | Direction | Level | Function |
|---|---|---|---|
| `padp`, `padn` | in | pad input | Differential line input, AC-coupled on the board |
| `ckip`, `ckin` | in | bench clocks | 1 GHz clock, I phase |
| `ckqp`, `ckqn` | in | bench clocks | 1 GHz clock, Q phase: Q lags I by a quarter period (250 ps) |
| `vdd` | supply | 1.71 to 1.89 V | Slice supply |
| `vss` | supply | 0 V | Ground |
| `rst_n` | in | control bits | Asynchronous reset of the logic, active low |
| `clk_word` | out | control bits | Word clock, 125 MHz |
| `word[15:0]` | out | control bits | Received data, `word[0]` oldest |
| `word_valid` | out | control bits | Asserted once the gearbox carries a valid even bit |
| `reg_addr[4:0]` | in | control bits | Register address |
| `reg_wdata[15:0]` | in | control bits | Write data |
| `reg_write` | in | control bits | Write strobe, one clk_word cycle |
| `reg_read` | in | control bits | Read strobe, one clk_word cycle |
| `reg_rdata[15:0]` | out | control bits | Read data, registered, of the address taken two edges before |
