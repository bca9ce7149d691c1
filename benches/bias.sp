bias bench: start-up, reference currents and Vctrl preset
* ---------------------------------------------------------------------------
* bias.sp   bias start-up, reference currents and Vctrl preset
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- stimulus
* en and preset rise together at 100 ns through 1 kohm with 30 ps edges.
vsup   vdd    0      {vdd}
vsb    vdd    vddb   0
ven    en_s   0      pwl(0 0 100n 0 100.03n {vdd})
ren    en_s   en     1k
vpre   pre_s  0      pwl(0 0 100n 0 100.03n {vdd})
rpre   pre_s  preset 1k
vup    up_s   0      0
rup    up_s   up     1k
vdn    dn_s   0      0
rdn    dn_s   dn     1k
vi1    i1_s   0      {vdd}
ri1    i1_s   icp1   1k
vi0    i0_s   0      0
ri0    i0_s   icp0   1k

* ---------------------------------------------------------------- bias and loads
* Each reference current goes into a diode like the consumer's input device,
* through a sense source. icp_ref goes into the pump itself.
xbias  vddb 0 en ib_vco ib_dilfd ib_cml ib_outbuf icp_ref bias
vmv    ib_vco    lv  0
vmd    ib_dilfd  ld  0
vmc    ib_cml    lc  0
vmo    ib_outbuf lo  0
vmp    icp_ref   lp  0
xlv    lv lv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xld    ld ld 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlc    lc lc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo    lo lo 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcp    vdd 0 up dn vdd icp1 icp0 lp vctrl cp

* ---------------------------------------------------------------- filter and preset
* The filter starts empty. The window references drive comparator inputs,
* taken as 10 fF each.
xlpf   vctrl 0 lpf
xpre   vdd 0 preset vctrl vref_lo vref_hi vpreset
ccl    vref_lo 0 10f
cch    vref_hi 0 10f
.ic v(vctrl)=0 v(xlpf.rc)=0

.control
set num_threads=1
option klu=0
option method=trap

* ---------------------------------------------------------------- run
tran 1n 1.5u 0 1n

* ---------------------------------------------------------------- figures
* final values, averaged over the last 200 ns against trap ringing in the
* sense-source currents
let ok = 1
if time[length(time) - 1] < 1.499e-6
  let ok = 0
end
let ivco = -1
let idil = -1
let icml = -1
let iout = -1
let iref = -1
let ibias = -1
meas tran ivco avg i(vmv) from=1.3u to=1.5u > /dev/null
meas tran idil avg i(vmd) from=1.3u to=1.5u > /dev/null
meas tran icml avg i(vmc) from=1.3u to=1.5u > /dev/null
meas tran iout avg i(vmo) from=1.3u to=1.5u > /dev/null
meas tran iref avg i(vmp) from=1.3u to=1.5u > /dev/null
meas tran ibias avg i(vsb) from=1.3u to=1.5u > /dev/null
foreach f ivco idil icml iout iref ibias
  if $f <= 0
    let ok = 0
  end
end

* 90% of each final current, counted from the en edge
let tvco = -1
let tdil = -1
let tcml = -1
let tout = -1
let tref = -1
let lvco = 0.9 * ivco
let ldil = 0.9 * idil
let lcml = 0.9 * icml
let lout = 0.9 * iout
let lref = 0.9 * iref
meas tran tvco when i(vmv)=$&lvco rise=1 > /dev/null
meas tran tdil when i(vmd)=$&ldil rise=1 > /dev/null
meas tran tcml when i(vmc)=$&lcml rise=1 > /dev/null
meas tran tout when i(vmo)=$&lout rise=1 > /dev/null
meas tran tref when i(vmp)=$&lref rise=1 > /dev/null
let tstart = 0
foreach t tvco tdil tcml tout tref
  if $t < 100e-9
    let ok = 0
  end
  if $t > tstart
    let tstart = $t
  end
end

* supply current with en low, at 90 ns
let ioff = -1
meas tran ioff find i(vsb) at=90n > /dev/null
if ioff = -1
  let ok = 0
end

* preset, 1 us after it closes on an empty filter
let vpre = -1
let vlo = -1
let vhi = -1
meas tran vpre find v(vctrl) at=1.1u > /dev/null
meas tran vlo find v(vref_lo) at=1.5u > /dev/null
meas tran vhi find v(vref_hi) at=1.5u > /dev/null
if vpre = -1
  let ok = 0
end
if vlo = -1
  let ok = 0
end
if vhi = -1
  let ok = 0
end

if ok
  let start_ns = (tstart - 100e-9) * 1e9
  let ibias_vco_ua = ivco * 1e6
  let ibias_dilfd_ua = idil * 1e6
  let ibias_cml_ua = icml * 1e6
  let ibias_outbuf_ua = iout * 1e6
  let icp_ref_ua = iref * 1e6
  let current_ma = ibias * 1e3
  let off_ua = abs(ioff) * 1e6
  let vpreset_err_mv = abs(vpre - 0.5 * v(vdd)[0]) * 1e3
  echo "start_ns = $&start_ns"
  echo "ibias_vco_ua = $&ibias_vco_ua"
  echo "ibias_dilfd_ua = $&ibias_dilfd_ua"
  echo "ibias_cml_ua = $&ibias_cml_ua"
  echo "ibias_outbuf_ua = $&ibias_outbuf_ua"
  echo "icp_ref_ua = $&icp_ref_ua"
  echo "current_ma = $&current_ma"
  echo "off_ua = $&off_ua"
  echo "vpreset_v = $&vpre"
  echo "vpreset_err_mv = $&vpreset_err_mv"
  echo "vref_lo_v = $&vlo"
  echo "vref_hi_v = $&vhi"
else
  echo "bias bench: a measure found no event or the run is short"
end
quit
.endc

.end
