# mystram_ctrl pin sides
# Place the inputs along the bottom edge with the macro's pins, the column nets towards the columns
# on the right, and the decoder's nets on top.
set bottom {rstn cs we mode a[*] d[*] sdn[*] sdl[*]}
set right  {pre_n sae wen wd[*]}
set top    {wlen ra[*]}
set_io_pin_constraint -pin_names clk -region bottom:17-19
set_io_pin_constraint -pin_names $bottom -region bottom:*
set_io_pin_constraint -pin_names $right -region right:*
set_io_pin_constraint -pin_names $top -region top:*
