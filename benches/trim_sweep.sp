trim_sweep: V_PTAT over every trim code

.include ../spice/ptat_frontend.spice

.param settle = 150u
.param window = 4u

* the supply ramps as in the product; a supply step is not a start-up this block is made for
vsup vdd_src 0 pwl(0 0 100u {vdd})
rsup vdd_src vdd 1m

* trim pins count up one code a window, from code 0 after the start-up
vt0 level0 0 pulse(0 {vdd} {settle + window} 10n 10n {window - 10n} {2*window})
vt1 level1 0 pulse(0 {vdd} {settle + 2*window} 10n 10n {2*window - 10n} {4*window})
vt2 level2 0 pulse(0 {vdd} {settle + 4*window} 10n 10n {4*window - 10n} {8*window})
vt3 level3 0 pulse(0 {vdd} {settle + 8*window} 10n 10n {8*window - 10n} {16*window})
vt4 level4 0 pulse(0 {vdd} {settle + 16*window} 10n 10n {16*window - 10n} {32*window})
rt4 level4 trim4 10k
rt3 level3 trim3 10k
rt2 level2 trim2 10k
rt1 level1 trim1 10k
rt0 level0 trim0 10k

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vptat ready ptat_frontend

* next stage
xcs vptat cs cap_cmim w=29.44u l=29.44u
rcs cs 0 2k

* the step is bounded at 0.5 us, an eighth of a code's window
.tran 0.05u 280u 0 0.5u uic

.control
set num_threads=1
save v(vptat)
run

* V_PTAT at the end of each code's window, read off a uniform time grid
linearize v(vptat)
let vptat_code = vector(32)
let code = 0
while code < 32
  let when = 150e-6 + (code + 1)*4e-6 - 0.1e-6
  let index = floor(when/0.05e-6 + 0.5)
  let vptat_code[code] = v(vptat)[index]
  let code = code + 1
end

* smallest relative step between neighbouring codes
let smallest = 1e3
let code = 0
while code < 31
  let step = 100*(vptat_code[code + 1] - vptat_code[code])/vptat_code[code]
  if step < smallest
    let smallest = step
  end
  let code = code + 1
end
let first = vptat_code[0]
let middle = vptat_code[16]
let last = vptat_code[31]
print first middle last
echo min_step_pct = $&smallest
.endc

.end
