ctrl_duty_hi: mystram_ctrl check, CLK at the highest duty cycle the design needs
* the check itself is benches/ctrl_body.inc (its header says what it runs and prints)
.param duty = 0.65
.include ctrl_body.inc
.end
