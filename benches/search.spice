* the model's block search: from idle periods after the start, the input moves by s0/2^n against
* decision n, so after the last step it sits within s0/2^(steps-1) of the threshold; the input
* reaches the slice through 50 ohm each side. The first decisions as the slices come out of their
* start can be wrong (at ss_hot one sent a search 5 mV the wrong way, which its later steps could not
* undo), hence the idle periods. The deck gives vdd, vcm, per, tedge, tw, s0 and idle, and a window
* win that is high from 0.7 to 0.92 of each period from idle periods on, after D has settled.
.subckt search d inp inn win guess=0
cacc acc 0 1p
racc acc 0 1e15
bstep 0 acc i={1p*s0/tw}*pow(0.5, (time-tedge-(idle+0.7)*per)/per)*(1-2*v(d)/vdd)*v(win)
binp inps 0 v={vcm}+0.5*({guess}+v(acc))
binn inns 0 v={vcm}-0.5*({guess}+v(acc))
rinp inps inp 50
rinn inns inn 50
.ends
