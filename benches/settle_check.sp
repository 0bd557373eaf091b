* The decks' settle check (constants: benches/settle_rule.sp), read into the
* .control section of benches/startup_circuit.sp and benches/step.sp after
* their first transient, on its vector vd = v(tp) - v(tn). It sets ckok to 1
* when, in every window of ckwin over the last ckspan of the record, the
* largest vd lies within +-ckband of the mean of the windows' maxima over the
* last ckfinal, else to 0, and ckend to the transient's last time (s).
* Vector names start with ck: ngspice's control language takes lt, gt, le,
* ge, eq and ne as operators, and bare node names (tn, tp) as vectors.
* Windows are masks on the record (no .meas, which would print a figure a
* window).
let ckend = time[length(time)-1]
let cknw = floor($&ckspan/$&ckwin + 0.5)
let cknf = floor($&ckfinal/$&ckwin + 0.5)
let ckmx = vector(cknw)
let ckk = 0
while ckk lt cknw
  let cka = ckend - (cknw - ckk)*$&ckwin
  let ckmx[ckk] = vecmax(vd * (time ge cka) * (time lt cka + $&ckwin))
  let ckk = ckk + 1
end
let ckfin = mean(ckmx[cknw-cknf,cknw-1])
let ckdev = vecmax(abs(ckmx/ckfin - 1))
let ckok = (ckdev lt $&ckband) * (ckfin gt 0)
echo "settle check at $&ckend s: window maxima within $&ckdev of their mean $&ckfin V, settled (1) or not (0): $&ckok"
