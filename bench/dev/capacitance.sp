threshold block charge and division ratio against trim units

vdd vdd 0 {vdd}
vss vss 0 0
vreset vreset 0 {vreset_level}
.param vreset_level=1.2
.param depth=0.55
vclkc clkc 0 pulse(0 {vdd} 3n 0.1n 0.1n 6.9n 10n)
vsense sense 0 pwl(0 {vdd} 4n {vdd} 7n {vdd-depth} 9n {vdd-depth} 9.5n {vdd} 10n {vdd}) r=0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vcen cen 0 0
xth sense out t0 t1 t2 t3 cen clkc vreset vdd vss outskew_threshold
.options rshunt=1e12 reltol=1e-4
.control
save v(sense) v(xth.x) i(vsense) v(out)
let supply = @vdd[dc]
let n = 0
compose a values 0
compose cs values 0
while n < 17
  let bits = n
  if n = 16
    let bits = 15
  end
  let value = supply * (bits % 2)
  alter vt0 dc = $&value
  let value = supply * (floor(bits / 2) % 2)
  alter vt1 dc = $&value
  let value = supply * (floor(bits / 4) % 2)
  alter vt2 dc = $&value
  let value = supply * (floor(bits / 8) % 2)
  alter vt3 dc = $&value
  let value = supply * (n = 16)
  alter vcen dc = $&value
  tran 10p 50n 0 20p
  meas tran x0 find v(xth.x) at=43.9n
  meas tran x1 find v(xth.x) at=46.9n
  meas tran s0 find v(sense) at=43.9n
  meas tran s1 find v(sense) at=46.9n
  meas tran q integ i(vsense) from=43.9n to=46.9n
  let ratio = (x1 - x0) / (s1 - s0)
  let cap = q / (s1 - s0)
  echo "units $&n a $&ratio cs_fF $&cap x0 $&x0 x1 $&x1"
  destroy all
  let n = n + 1
end
.endc
.end
