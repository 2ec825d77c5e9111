* feedback divider, 400 fixed-seed mismatch samples of FB at 1.2 V
.lib cornerRES.lib res_typ_mismatch
.include fb_divider.spice
vtop top 0 1.2
xdiv top fb 0 fb_divider

.control
setseed 7
let count = 400
let samples = vector(count)
let index = 0
dowhile index < count
  mc_source
  op
  let samples[index] = v(fb)
  let index = index + 1
end
let fb_mean = mean(samples)
let fb_sigma = sqrt(mean((samples - fb_mean)^2))
print fb_mean fb_sigma
.endc
.end
