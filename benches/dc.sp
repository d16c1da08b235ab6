ir_core dc transfer over all 256 codes
*------------------------------------------------------------------------------
* dc.sp   static transfer, linearity and line match
*------------------------------------------------------------------------------
.include $ROOT/spice/ir_core.spice

* supplies, references and solver
.include $ROOT/benches/front.inc

* control pins
Vpd   pds  0  0
Rpd   pds  pd    200
Vten  tens 0  0
Rten  tens tben  200

* code staircase
* Typed out by scripts/code_pwl.py --gray --start-ns 2015 --period-ns 2000
* --edge-ns 20: the 256 codes in Gray order from code 0, one every 2 us with
* 20 ns edges, the first centred at 2015 ns. Each step flips one bit.
* Explicit corners, since periodic pulse sources stopped the run at ss_cold
* with a timestep too small just after one of their corners. With 5 ns edges
* two mismatch samples stopped the same way in the middle of an edge.
Vc7   s7   0  pwl(0n 0
+ 256005n 0  256025n {vdd})
Vc6   s6   0  pwl(0n 0
+ 128005n 0  128025n {vdd}  384005n {vdd}  384025n 0)
Vc5   s5   0  pwl(0n 0
+ 64005n 0  64025n {vdd}  192005n {vdd}  192025n 0
+ 320005n 0  320025n {vdd}  448005n {vdd}  448025n 0)
Vc4   s4   0  pwl(0n 0
+ 32005n 0  32025n {vdd}  96005n {vdd}  96025n 0
+ 160005n 0  160025n {vdd}  224005n {vdd}  224025n 0
+ 288005n 0  288025n {vdd}  352005n {vdd}  352025n 0
+ 416005n 0  416025n {vdd}  480005n {vdd}  480025n 0)
Vc3   s3   0  pwl(0n 0
+ 16005n 0  16025n {vdd}  48005n {vdd}  48025n 0
+ 80005n 0  80025n {vdd}  112005n {vdd}  112025n 0
+ 144005n 0  144025n {vdd}  176005n {vdd}  176025n 0
+ 208005n 0  208025n {vdd}  240005n {vdd}  240025n 0
+ 272005n 0  272025n {vdd}  304005n {vdd}  304025n 0
+ 336005n 0  336025n {vdd}  368005n {vdd}  368025n 0
+ 400005n 0  400025n {vdd}  432005n {vdd}  432025n 0
+ 464005n 0  464025n {vdd}  496005n {vdd}  496025n 0)
Vc2   s2   0  pwl(0n 0
+ 8005n 0  8025n {vdd}  24005n {vdd}  24025n 0
+ 40005n 0  40025n {vdd}  56005n {vdd}  56025n 0
+ 72005n 0  72025n {vdd}  88005n {vdd}  88025n 0
+ 104005n 0  104025n {vdd}  120005n {vdd}  120025n 0
+ 136005n 0  136025n {vdd}  152005n {vdd}  152025n 0
+ 168005n 0  168025n {vdd}  184005n {vdd}  184025n 0
+ 200005n 0  200025n {vdd}  216005n {vdd}  216025n 0
+ 232005n 0  232025n {vdd}  248005n {vdd}  248025n 0
+ 264005n 0  264025n {vdd}  280005n {vdd}  280025n 0
+ 296005n 0  296025n {vdd}  312005n {vdd}  312025n 0
+ 328005n 0  328025n {vdd}  344005n {vdd}  344025n 0
+ 360005n 0  360025n {vdd}  376005n {vdd}  376025n 0
+ 392005n 0  392025n {vdd}  408005n {vdd}  408025n 0
+ 424005n 0  424025n {vdd}  440005n {vdd}  440025n 0
+ 456005n 0  456025n {vdd}  472005n {vdd}  472025n 0
+ 488005n 0  488025n {vdd}  504005n {vdd}  504025n 0)
Vc1   s1   0  pwl(0n 0
+ 4005n 0  4025n {vdd}  12005n {vdd}  12025n 0
+ 20005n 0  20025n {vdd}  28005n {vdd}  28025n 0
+ 36005n 0  36025n {vdd}  44005n {vdd}  44025n 0
+ 52005n 0  52025n {vdd}  60005n {vdd}  60025n 0
+ 68005n 0  68025n {vdd}  76005n {vdd}  76025n 0
+ 84005n 0  84025n {vdd}  92005n {vdd}  92025n 0
+ 100005n 0  100025n {vdd}  108005n {vdd}  108025n 0
+ 116005n 0  116025n {vdd}  124005n {vdd}  124025n 0
+ 132005n 0  132025n {vdd}  140005n {vdd}  140025n 0
+ 148005n 0  148025n {vdd}  156005n {vdd}  156025n 0
+ 164005n 0  164025n {vdd}  172005n {vdd}  172025n 0
+ 180005n 0  180025n {vdd}  188005n {vdd}  188025n 0
+ 196005n 0  196025n {vdd}  204005n {vdd}  204025n 0
+ 212005n 0  212025n {vdd}  220005n {vdd}  220025n 0
+ 228005n 0  228025n {vdd}  236005n {vdd}  236025n 0
+ 244005n 0  244025n {vdd}  252005n {vdd}  252025n 0
+ 260005n 0  260025n {vdd}  268005n {vdd}  268025n 0
+ 276005n 0  276025n {vdd}  284005n {vdd}  284025n 0
+ 292005n 0  292025n {vdd}  300005n {vdd}  300025n 0
+ 308005n 0  308025n {vdd}  316005n {vdd}  316025n 0
+ 324005n 0  324025n {vdd}  332005n {vdd}  332025n 0
+ 340005n 0  340025n {vdd}  348005n {vdd}  348025n 0
+ 356005n 0  356025n {vdd}  364005n {vdd}  364025n 0
+ 372005n 0  372025n {vdd}  380005n {vdd}  380025n 0
+ 388005n 0  388025n {vdd}  396005n {vdd}  396025n 0
+ 404005n 0  404025n {vdd}  412005n {vdd}  412025n 0
+ 420005n 0  420025n {vdd}  428005n {vdd}  428025n 0
+ 436005n 0  436025n {vdd}  444005n {vdd}  444025n 0
+ 452005n 0  452025n {vdd}  460005n {vdd}  460025n 0
+ 468005n 0  468025n {vdd}  476005n {vdd}  476025n 0
+ 484005n 0  484025n {vdd}  492005n {vdd}  492025n 0
+ 500005n 0  500025n {vdd}  508005n {vdd}  508025n 0)
Vc0   s0   0  pwl(0n 0
+ 2005n 0  2025n {vdd}  6005n {vdd}  6025n 0
+ 10005n 0  10025n {vdd}  14005n {vdd}  14025n 0
+ 18005n 0  18025n {vdd}  22005n {vdd}  22025n 0
+ 26005n 0  26025n {vdd}  30005n {vdd}  30025n 0
+ 34005n 0  34025n {vdd}  38005n {vdd}  38025n 0
+ 42005n 0  42025n {vdd}  46005n {vdd}  46025n 0
+ 50005n 0  50025n {vdd}  54005n {vdd}  54025n 0
+ 58005n 0  58025n {vdd}  62005n {vdd}  62025n 0
+ 66005n 0  66025n {vdd}  70005n {vdd}  70025n 0
+ 74005n 0  74025n {vdd}  78005n {vdd}  78025n 0
+ 82005n 0  82025n {vdd}  86005n {vdd}  86025n 0
+ 90005n 0  90025n {vdd}  94005n {vdd}  94025n 0
+ 98005n 0  98025n {vdd}  102005n {vdd}  102025n 0
+ 106005n 0  106025n {vdd}  110005n {vdd}  110025n 0
+ 114005n 0  114025n {vdd}  118005n {vdd}  118025n 0
+ 122005n 0  122025n {vdd}  126005n {vdd}  126025n 0
+ 130005n 0  130025n {vdd}  134005n {vdd}  134025n 0
+ 138005n 0  138025n {vdd}  142005n {vdd}  142025n 0
+ 146005n 0  146025n {vdd}  150005n {vdd}  150025n 0
+ 154005n 0  154025n {vdd}  158005n {vdd}  158025n 0
+ 162005n 0  162025n {vdd}  166005n {vdd}  166025n 0
+ 170005n 0  170025n {vdd}  174005n {vdd}  174025n 0
+ 178005n 0  178025n {vdd}  182005n {vdd}  182025n 0
+ 186005n 0  186025n {vdd}  190005n {vdd}  190025n 0
+ 194005n 0  194025n {vdd}  198005n {vdd}  198025n 0
+ 202005n 0  202025n {vdd}  206005n {vdd}  206025n 0
+ 210005n 0  210025n {vdd}  214005n {vdd}  214025n 0
+ 218005n 0  218025n {vdd}  222005n {vdd}  222025n 0
+ 226005n 0  226025n {vdd}  230005n {vdd}  230025n 0
+ 234005n 0  234025n {vdd}  238005n {vdd}  238025n 0
+ 242005n 0  242025n {vdd}  246005n {vdd}  246025n 0
+ 250005n 0  250025n {vdd}  254005n {vdd}  254025n 0
+ 258005n 0  258025n {vdd}  262005n {vdd}  262025n 0
+ 266005n 0  266025n {vdd}  270005n {vdd}  270025n 0
+ 274005n 0  274025n {vdd}  278005n {vdd}  278025n 0
+ 282005n 0  282025n {vdd}  286005n {vdd}  286025n 0
+ 290005n 0  290025n {vdd}  294005n {vdd}  294025n 0
+ 298005n 0  298025n {vdd}  302005n {vdd}  302025n 0
+ 306005n 0  306025n {vdd}  310005n {vdd}  310025n 0
+ 314005n 0  314025n {vdd}  318005n {vdd}  318025n 0
+ 322005n 0  322025n {vdd}  326005n {vdd}  326025n 0
+ 330005n 0  330025n {vdd}  334005n {vdd}  334025n 0
+ 338005n 0  338025n {vdd}  342005n {vdd}  342025n 0
+ 346005n 0  346025n {vdd}  350005n {vdd}  350025n 0
+ 354005n 0  354025n {vdd}  358005n {vdd}  358025n 0
+ 362005n 0  362025n {vdd}  366005n {vdd}  366025n 0
+ 370005n 0  370025n {vdd}  374005n {vdd}  374025n 0
+ 378005n 0  378025n {vdd}  382005n {vdd}  382025n 0
+ 386005n 0  386025n {vdd}  390005n {vdd}  390025n 0
+ 394005n 0  394025n {vdd}  398005n {vdd}  398025n 0
+ 402005n 0  402025n {vdd}  406005n {vdd}  406025n 0
+ 410005n 0  410025n {vdd}  414005n {vdd}  414025n 0
+ 418005n 0  418025n {vdd}  422005n {vdd}  422025n 0
+ 426005n 0  426025n {vdd}  430005n {vdd}  430025n 0
+ 434005n 0  434025n {vdd}  438005n {vdd}  438025n 0
+ 442005n 0  442025n {vdd}  446005n {vdd}  446025n 0
+ 450005n 0  450025n {vdd}  454005n {vdd}  454025n 0
+ 458005n 0  458025n {vdd}  462005n {vdd}  462025n 0
+ 466005n 0  466025n {vdd}  470005n {vdd}  470025n 0
+ 474005n 0  474025n {vdd}  478005n {vdd}  478025n 0
+ 482005n 0  482025n {vdd}  486005n {vdd}  486025n 0
+ 490005n 0  490025n {vdd}  494005n {vdd}  494025n 0
+ 498005n 0  498025n {vdd}  502005n {vdd}  502025n 0
+ 506005n 0  506025n {vdd}  510005n {vdd}  510025n 0)
R7    s7   c7  200
R6    s6   c6  200
R5    s5   c5  200
R4    s4   c4  200
R3    s3   c3  200
R2    s2   c2  200
R1    s1   c1  200
R0    s0   c0  200

* device and loads
Xdut  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd 0  ir_core
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

.control
set num_threads=1
save v(out) v(xdut.sum) v(xdut.dump)

* staircase
* Every level is read where the loops have settled, so the truncation error on
* the way there does not reach it: trtol=1000 leaves the step to Newton and
* the 500 ns limit, with about a fifth of the default's timepoints. Without the
* limit the levels moved by up to 3 mLSB.
option trtol=1000
tran 2u 512u 0 500n
let reached = time[length(time) - 1]
set reached = "$&reached"

* level at the end of each dwell
* The tran step is the dwell, so point k of the linearized plot lies 5 ns
* before the edge that ends sweep point k-1.
linearize v(out) v(xdut.sum) v(xdut.dump)
let last   = length(time) - 1
let swept  = v(out)[1,last]
let sums   = v(xdut.sum)[1,last]
let dmps   = v(xdut.dump)[1,last]
let n      = length(swept)

* codes in order
* Sweep point i holds code i XOR i/2.
let vo   = vector(n)
let vsum = vector(n)
let vdmp = vector(n)
let i = 0
while i < n
  let code = 0
  let b = 0
  let weight = 1
  while b < 8
    let here = floor(i / weight) - 2 * floor(i / (2 * weight))
    let next = floor(i / (2 * weight)) - 2 * floor(i / (4 * weight))
    let code = code + weight * abs(here - next)
    let weight = 2 * weight
    let b = b + 1
  end
  let vo[code]   = swept[i]
  let vsum[code] = sums[i]
  let vdmp[code] = dmps[i]
  let i = i + 1
end

* endpoint fit
let lsb  = (vo[n-1] - vo[0]) / (n - 1)
let k    = vector(n)
let inl  = (vo - vo[0]) / lsb - k
let step = (vo[1,n-1] - vo[0,n-2]) / lsb
let dnl  = step - 1
let line = abs(vsum - vdmp)

let inl_lsb   = maximum(abs(inl))
let dnl_lsb   = maximum(abs(dnl))
let reversals = mean(step lt 0) * length(step)
let line_mv   = maximum(line) * 1000
let zero_v    = vo[0]
let full_v    = vo[n-1]

* levels by code
* wrdata writes the plot's scale beside the values, so the scale becomes the code.
let index = vector(n)
setscale index
wrdata dc_levels.txt vo

* validity
* A staircase cut short, or a loop that lost its operating point, would still
* give numbers: print the figures only for all 256 codes with both lines held.
let held = maximum(abs(vsum - 0.35))
if $reached < 511.9u
  echo "dc_error: staircase stopped at $reached s"
else
  if n = 256
    if held < 0.03
      echo "zero_v = $&zero_v"
      echo "full_v = $&full_v"
      echo "inl_lsb = $&inl_lsb"
      echo "dnl_lsb = $&dnl_lsb"
      echo "reversals = $&reversals"
      echo "line_mv = $&line_mv"
    else
      echo "dc_error: summing node left 0.35 V by $&held V"
    end
  else
    echo "dc_error: staircase gave $&n levels, not 256"
  end
end
.endc
.end
