cabvor startup_open: start-up release with the loop opened at VG
* ============================================================================
* startup_open.sp   start-up release point against a swept VG
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VDDS  VDDS  0  {vdd}
VSS   VSS   0  0

* ----------------------------------------------------------------------------
* Static chop state 1 and trim code 0
* ----------------------------------------------------------------------------
VGXA  GXA   0  {vdd}
VGYF  GYF   0  {vdd}
VGYA  GYA   0  0
VGXF  GXF   0  0
VT0   TRIM0 0  0
VT1   TRIM1 0  0
VT2   TRIM2 0  0
VT3   TRIM3 0  0
VT4   TRIM4 0  0
VT5   TRIM5 0  0

* ----------------------------------------------------------------------------
* Loop blocks with VG driven from the bench
* ----------------------------------------------------------------------------
* VG is set as a drop below VDD, so the sweep needs no supply value.
VDROP   VDD   VG     DC 0
VSINK   VG    VGST   DC 0
VIB     IB    VB     DC 0
VBIAS   IBIAS 0      DC 0.4
XMIRROR VDD   VG     VA IB VRAW IBIAS cabvor_mirror
XCORE   VA VB VRAW XP YP GXA GXF GYA GYF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VSS cabvor_core
XSTART  VDDS  VSS    VGST VB cabvor_startup

* KLU, because SPARSE stalls in gmin stepping on the extracted core's
* resistor chains at the slow corner. A 1 Tohm shunt on every node carries
* the sweep through the point where the DTMOSTs begin to conduct. It draws
* about 0.5 pA a node, far below the microamperes that the sweep measures.
* With every block extracted one point of the sweep at slow ran out of the
* default 50 Newton iterations and fell back to a transient operating
* point, so each point gets 500.
.options reltol=1e-4 method=gear klu rshunt=1e12 itl1=2000 itl2=500

* Hints for the dead core at the first point (VG at VDD, sink on), and a
* long first Newton run from them. Without them the first point at ss,
* 105 C fell back to a transient start and the sweep stopped at VG 0.54 V
* below VDD.
.nodeset v(vb)=0 v(va)=0 v(vraw)=0 v(xstart.kick)={vdd} v(xstart.alive)=0

.control
set num_threads=1
option noinit
save v(vb) v(va) i(vsink) i(vib) i(vdds)
dc vdrop 0 1.05 1m

let isink  = i(vsink)
let ib     = i(vib)
let isup   = -i(vdds)
let diff   = v(va) - v(vb)
let npts   = length(isink)
let peak   = vecmax(isink)

* release, first point below 10 % of the peak sink
let krel  = -1
let kon   = -1
let k     = 0
while k < npts
  if kon < 0
    if isink[k] < 0.9*peak
      let kon = k
    end
  end
  if krel < 0
    if isink[k] < 0.1*peak
      let krel = k
    end
  end
  let k = k + 1
end

* operating point, last crossing of V(VB) through V(VA) from the high-current end
let kop = -1
let k   = npts - 1
while k > 0
  if kop < 0
    if diff[k-1] > 0
      if diff[k] <= 0
        let kop = k - 1
      end
    end
  end
  let k = k - 1
end

* A missing release or operating point prints no figure, so the row fails.
let found = 1
if krel < 0
  echo "no release found in the sweep"
  let found = 0
  let krel = npts - 1
end
if kon < 0
  let kon = 0
end
if kop < 0
  echo "no operating point found in the sweep"
  let found = 0
  let kop = npts - 2
end

* interpolate the operating point between kop and kop+1
let kop1   = kop + 1
let frac   = diff[kop]/(diff[kop] - diff[kop1])
let ib_op  = ib[kop] + frac*(ib[kop1] - ib[kop])
let sup_op = isup[kop] + frac*(isup[kop1] - isup[kop])

let release_fraction     = ib[krel]/ib_op
let signal_at_release_mv = 1e3*diff[krel]
let sink_ratio           = isink[kon]/12e-6
let startup_ua           = 1e6*sup_op
let peak_sink_ua         = 1e6*peak
let vb_release           = v(vb)[krel]
let vb_op                = v(vb)[kop]

if found > 0
  echo "release_fraction = $&release_fraction"
  echo "signal_at_release_mv = $&signal_at_release_mv"
  echo "sink_ratio = $&sink_ratio"
  echo "startup_ua = $&startup_ua"
end
echo "peak_sink_ua = $&peak_sink_ua"
echo "vb_release = $&vb_release"
echo "vb_op = $&vb_op"
rusage all
.endc

.end
