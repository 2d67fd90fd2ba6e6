# global_connect skips a dont_touch instance, so the clock gate's supply pins are connected with
# the mark lifted for a moment.
set clock_gate [[ord::get_db_block] findInst clock_gate]
$clock_gate setDoNotTouch 0
global_connect
$clock_gate setDoNotTouch 1
