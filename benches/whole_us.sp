* Read into the .control section of every whole-circuit deck right after its
* transient: whole_us, the simulated time up to the transient's own last
* time point, in us. CI's cost is counted in whole-circuit microseconds
* (benches/post/walltimes.py sums this figure over every run). A deck that
* ran and dropped an earlier transient (benches/startup_circuit.sp,
* benches/step.sp: a run that its settle check extends) sets whole_prior_s to
* that transient's last time (s), and it is added: whole_us is the sum of
* every transient the run simulated, printed once.
if $?whole_prior_s
  let whole_us = (time[length(time)-1] + $whole_prior_s)*1e6
else
  let whole_us = time[length(time)-1]*1e6
end
print whole_us
