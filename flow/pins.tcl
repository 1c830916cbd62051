# pins on the top and bottom edges: on the left and right edges the core ring drops a via stack to
# the Metal1 rails at every row, 5 um wide on Metal3, and a Metal3 pin beside one costs the detailed
# router minutes on one spacing violation (clk at 0.4 um from a stack took 6 of its 7.5 minutes)
set_io_pin_constraint -direction input -region top:*
set_io_pin_constraint -direction output -region bottom:*
