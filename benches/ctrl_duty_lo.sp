ctrl_duty_lo: mystram_ctrl check, CLK at the lowest duty cycle the design needs
* the check itself is benches/ctrl_body.inc (its header says what it runs and prints)
.param duty = 0.35
.include ctrl_body.inc
.end
