lpf trim network resistance against code and node voltage
vsup vdd 0 {vdd}
vdrop top mid 10m
vmid mid 0 0.325
emid bottom 0 mid 0 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
xnet top bottom b0 b1 b2 b3 b4 vdd 0 lpf_trim

.control
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  let level0 = supply*bit0
  alter vb0 dc = $&level0
  let level1 = supply*bit1
  alter vb1 dc = $&level1
  let level2 = supply*bit2
  alter vb2 dc = $&level2
  let level3 = supply*bit3
  alter vb3 dc = $&level3
  let level4 = supply*bit4
  alter vb4 dc = $&level4
  dc vmid 0.2 0.45 0.025
  let resistance = 0.01/(-i(vdrop))
  let trimcode = code + 0*resistance
  wrdata lpf_trim_{$&code}.txt trimcode resistance
  let code = code + 1
end
echo bench done
.endc
.end
