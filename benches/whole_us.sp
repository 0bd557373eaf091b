* Read into the .control section of every whole-circuit deck right after its
* transient: whole_us, the simulated time up to the transient's own last
* time point, in us. CI's cost is counted in whole-circuit microseconds
* (benches/post/walltimes.py sums this figure over every run).
let whole_us = time[length(time)-1]*1e6
print whole_us
