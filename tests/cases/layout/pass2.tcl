# ----------------------------------------------------------------------------
# pass2.tcl   Folded pass devices between signal nets for the Magic DRC run
# ----------------------------------------------------------------------------

# A transmission gate from B to Y, each device folded into two fingers with
# signal nets on both sides, and the inverter that makes its enable
set name   vusa_t_pass2
set pins   {A B Y}
set groups {
    {gate A  n {VSS AN 0.50} p {VDD AN 0.74}}
    {gate A  n {B   Y  1.48}}
    {gate AN p {B   Y  2.24}}
}
