Clock pin against the ring's via stacks
---------------------------------------
The first routing of the sinc3 decimator kept one Metal3 spacing violation between the clk pin and VDD,
about 1 um inside the east edge of the die. The pin placer had put clk on the east edge at the height of a
Metal1 rail. Each rail ends on the core ring in a via stack, and the Metal3 pad of that stack ended 0.39 um
from the pin, so a horizontal pin on the east or west edge can land too close to a stack. The pins are now
placed on the north and south edges only (``PLACE_PINS_ARGS = -exclude left:* -exclude right:*``), where
no rail ends, and detailed routing finishes with no violation. The violation showed in a scratch run of the
same flow configuration (build/flow/try1) at 40 % core utilization with the stock pin placement, stopped
after twelve routing iterations of which the last nine each left the same violation.
