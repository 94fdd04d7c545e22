idac_unit sink cascode alone: base current as a share of collector current at the tt operating point
* Run by "make study-cascode-base". One kit npn13G2 (Nx = 1) with its terminals held at the voltages
* of the cell's sink cascode at the states bench's +1 operating point at tt (states.raw): base on
* VCB, collector on sw, emitter on col. The states bench reports the same ratio as cascode_base_pct.
.lib cornerHBT.lib hbt_typ
.param vbase=1.63325 vcollector=1.02959 vemitter=0.88757

* DEVICE
xcascode collector base emitter 0 npn13G2 Nx=1
vbase base 0 {vbase}
vcollector collector 0 {vcollector}
vemitter emitter 0 {vemitter}

.control
op
let base_na = -i(vbase) * 1e9
let collector_ua = -i(vcollector) * 1e6
let base_pct = 100 * i(vbase) / i(vcollector)
print base_na collector_ua base_pct

* FORWARD BETA ALONE, SAME EMITTER BIAS, BASE-COLLECTOR AT 0 V
alter vcollector dc = 1.63325
op
let beta = i(vcollector) / i(vbase)
let base_pct = 100 / beta
print beta base_pct

* BASE CURRENT OVER VCE, SAME BASE AND EMITTER
foreach vce 0.02 0.05 0.1 0.14 0.2 0.3
  let collector = 0.88757 + $vce
  alter vcollector dc = collector
  op
  let base_pct = 100 * i(vbase) / i(vcollector)
  echo "vce $vce V: base_pct = $&base_pct"
end
.endc
.end
