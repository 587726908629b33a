set period 10.0
set system_settle 2.5
set reset_hold 2.0
# set system_settle 9.9
set reset_hold_late 3.0
