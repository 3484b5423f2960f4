ctrl_check: mystram_ctrl check, CLK duty 50 %
* the check itself is benches/ctrl_body.inc (its header says what it runs and prints)
.param duty = 0.5
.include ctrl_body.inc
.end
