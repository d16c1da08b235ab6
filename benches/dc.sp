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
* Typed out by scripts/code_pwl.py --gray: the 256 codes in Gray order from
* code 0, one every 2 us with 5 ns edges, the first at 2005 ns. Each step
* flips one bit. Explicit corners, since periodic pulse sources stopped the
* run at ss_cold with a timestep too small just after one of their corners.
Vc7   s7   0  pwl(0n 0
+ 256002.5n 0  256007.5n {vdd})
Vc6   s6   0  pwl(0n 0
+ 128002.5n 0  128007.5n {vdd}  384002.5n {vdd}  384007.5n 0)
Vc5   s5   0  pwl(0n 0
+ 64002.5n 0  64007.5n {vdd}  192002.5n {vdd}  192007.5n 0
+ 320002.5n 0  320007.5n {vdd}  448002.5n {vdd}  448007.5n 0)
Vc4   s4   0  pwl(0n 0
+ 32002.5n 0  32007.5n {vdd}  96002.5n {vdd}  96007.5n 0
+ 160002.5n 0  160007.5n {vdd}  224002.5n {vdd}  224007.5n 0
+ 288002.5n 0  288007.5n {vdd}  352002.5n {vdd}  352007.5n 0
+ 416002.5n 0  416007.5n {vdd}  480002.5n {vdd}  480007.5n 0)
Vc3   s3   0  pwl(0n 0
+ 16002.5n 0  16007.5n {vdd}  48002.5n {vdd}  48007.5n 0
+ 80002.5n 0  80007.5n {vdd}  112002.5n {vdd}  112007.5n 0
+ 144002.5n 0  144007.5n {vdd}  176002.5n {vdd}  176007.5n 0
+ 208002.5n 0  208007.5n {vdd}  240002.5n {vdd}  240007.5n 0
+ 272002.5n 0  272007.5n {vdd}  304002.5n {vdd}  304007.5n 0
+ 336002.5n 0  336007.5n {vdd}  368002.5n {vdd}  368007.5n 0
+ 400002.5n 0  400007.5n {vdd}  432002.5n {vdd}  432007.5n 0
+ 464002.5n 0  464007.5n {vdd}  496002.5n {vdd}  496007.5n 0)
Vc2   s2   0  pwl(0n 0
+ 8002.5n 0  8007.5n {vdd}  24002.5n {vdd}  24007.5n 0
+ 40002.5n 0  40007.5n {vdd}  56002.5n {vdd}  56007.5n 0
+ 72002.5n 0  72007.5n {vdd}  88002.5n {vdd}  88007.5n 0
+ 104002.5n 0  104007.5n {vdd}  120002.5n {vdd}  120007.5n 0
+ 136002.5n 0  136007.5n {vdd}  152002.5n {vdd}  152007.5n 0
+ 168002.5n 0  168007.5n {vdd}  184002.5n {vdd}  184007.5n 0
+ 200002.5n 0  200007.5n {vdd}  216002.5n {vdd}  216007.5n 0
+ 232002.5n 0  232007.5n {vdd}  248002.5n {vdd}  248007.5n 0
+ 264002.5n 0  264007.5n {vdd}  280002.5n {vdd}  280007.5n 0
+ 296002.5n 0  296007.5n {vdd}  312002.5n {vdd}  312007.5n 0
+ 328002.5n 0  328007.5n {vdd}  344002.5n {vdd}  344007.5n 0
+ 360002.5n 0  360007.5n {vdd}  376002.5n {vdd}  376007.5n 0
+ 392002.5n 0  392007.5n {vdd}  408002.5n {vdd}  408007.5n 0
+ 424002.5n 0  424007.5n {vdd}  440002.5n {vdd}  440007.5n 0
+ 456002.5n 0  456007.5n {vdd}  472002.5n {vdd}  472007.5n 0
+ 488002.5n 0  488007.5n {vdd}  504002.5n {vdd}  504007.5n 0)
Vc1   s1   0  pwl(0n 0
+ 4002.5n 0  4007.5n {vdd}  12002.5n {vdd}  12007.5n 0
+ 20002.5n 0  20007.5n {vdd}  28002.5n {vdd}  28007.5n 0
+ 36002.5n 0  36007.5n {vdd}  44002.5n {vdd}  44007.5n 0
+ 52002.5n 0  52007.5n {vdd}  60002.5n {vdd}  60007.5n 0
+ 68002.5n 0  68007.5n {vdd}  76002.5n {vdd}  76007.5n 0
+ 84002.5n 0  84007.5n {vdd}  92002.5n {vdd}  92007.5n 0
+ 100002.5n 0  100007.5n {vdd}  108002.5n {vdd}  108007.5n 0
+ 116002.5n 0  116007.5n {vdd}  124002.5n {vdd}  124007.5n 0
+ 132002.5n 0  132007.5n {vdd}  140002.5n {vdd}  140007.5n 0
+ 148002.5n 0  148007.5n {vdd}  156002.5n {vdd}  156007.5n 0
+ 164002.5n 0  164007.5n {vdd}  172002.5n {vdd}  172007.5n 0
+ 180002.5n 0  180007.5n {vdd}  188002.5n {vdd}  188007.5n 0
+ 196002.5n 0  196007.5n {vdd}  204002.5n {vdd}  204007.5n 0
+ 212002.5n 0  212007.5n {vdd}  220002.5n {vdd}  220007.5n 0
+ 228002.5n 0  228007.5n {vdd}  236002.5n {vdd}  236007.5n 0
+ 244002.5n 0  244007.5n {vdd}  252002.5n {vdd}  252007.5n 0
+ 260002.5n 0  260007.5n {vdd}  268002.5n {vdd}  268007.5n 0
+ 276002.5n 0  276007.5n {vdd}  284002.5n {vdd}  284007.5n 0
+ 292002.5n 0  292007.5n {vdd}  300002.5n {vdd}  300007.5n 0
+ 308002.5n 0  308007.5n {vdd}  316002.5n {vdd}  316007.5n 0
+ 324002.5n 0  324007.5n {vdd}  332002.5n {vdd}  332007.5n 0
+ 340002.5n 0  340007.5n {vdd}  348002.5n {vdd}  348007.5n 0
+ 356002.5n 0  356007.5n {vdd}  364002.5n {vdd}  364007.5n 0
+ 372002.5n 0  372007.5n {vdd}  380002.5n {vdd}  380007.5n 0
+ 388002.5n 0  388007.5n {vdd}  396002.5n {vdd}  396007.5n 0
+ 404002.5n 0  404007.5n {vdd}  412002.5n {vdd}  412007.5n 0
+ 420002.5n 0  420007.5n {vdd}  428002.5n {vdd}  428007.5n 0
+ 436002.5n 0  436007.5n {vdd}  444002.5n {vdd}  444007.5n 0
+ 452002.5n 0  452007.5n {vdd}  460002.5n {vdd}  460007.5n 0
+ 468002.5n 0  468007.5n {vdd}  476002.5n {vdd}  476007.5n 0
+ 484002.5n 0  484007.5n {vdd}  492002.5n {vdd}  492007.5n 0
+ 500002.5n 0  500007.5n {vdd}  508002.5n {vdd}  508007.5n 0)
Vc0   s0   0  pwl(0n 0
+ 2002.5n 0  2007.5n {vdd}  6002.5n {vdd}  6007.5n 0
+ 10002.5n 0  10007.5n {vdd}  14002.5n {vdd}  14007.5n 0
+ 18002.5n 0  18007.5n {vdd}  22002.5n {vdd}  22007.5n 0
+ 26002.5n 0  26007.5n {vdd}  30002.5n {vdd}  30007.5n 0
+ 34002.5n 0  34007.5n {vdd}  38002.5n {vdd}  38007.5n 0
+ 42002.5n 0  42007.5n {vdd}  46002.5n {vdd}  46007.5n 0
+ 50002.5n 0  50007.5n {vdd}  54002.5n {vdd}  54007.5n 0
+ 58002.5n 0  58007.5n {vdd}  62002.5n {vdd}  62007.5n 0
+ 66002.5n 0  66007.5n {vdd}  70002.5n {vdd}  70007.5n 0
+ 74002.5n 0  74007.5n {vdd}  78002.5n {vdd}  78007.5n 0
+ 82002.5n 0  82007.5n {vdd}  86002.5n {vdd}  86007.5n 0
+ 90002.5n 0  90007.5n {vdd}  94002.5n {vdd}  94007.5n 0
+ 98002.5n 0  98007.5n {vdd}  102002.5n {vdd}  102007.5n 0
+ 106002.5n 0  106007.5n {vdd}  110002.5n {vdd}  110007.5n 0
+ 114002.5n 0  114007.5n {vdd}  118002.5n {vdd}  118007.5n 0
+ 122002.5n 0  122007.5n {vdd}  126002.5n {vdd}  126007.5n 0
+ 130002.5n 0  130007.5n {vdd}  134002.5n {vdd}  134007.5n 0
+ 138002.5n 0  138007.5n {vdd}  142002.5n {vdd}  142007.5n 0
+ 146002.5n 0  146007.5n {vdd}  150002.5n {vdd}  150007.5n 0
+ 154002.5n 0  154007.5n {vdd}  158002.5n {vdd}  158007.5n 0
+ 162002.5n 0  162007.5n {vdd}  166002.5n {vdd}  166007.5n 0
+ 170002.5n 0  170007.5n {vdd}  174002.5n {vdd}  174007.5n 0
+ 178002.5n 0  178007.5n {vdd}  182002.5n {vdd}  182007.5n 0
+ 186002.5n 0  186007.5n {vdd}  190002.5n {vdd}  190007.5n 0
+ 194002.5n 0  194007.5n {vdd}  198002.5n {vdd}  198007.5n 0
+ 202002.5n 0  202007.5n {vdd}  206002.5n {vdd}  206007.5n 0
+ 210002.5n 0  210007.5n {vdd}  214002.5n {vdd}  214007.5n 0
+ 218002.5n 0  218007.5n {vdd}  222002.5n {vdd}  222007.5n 0
+ 226002.5n 0  226007.5n {vdd}  230002.5n {vdd}  230007.5n 0
+ 234002.5n 0  234007.5n {vdd}  238002.5n {vdd}  238007.5n 0
+ 242002.5n 0  242007.5n {vdd}  246002.5n {vdd}  246007.5n 0
+ 250002.5n 0  250007.5n {vdd}  254002.5n {vdd}  254007.5n 0
+ 258002.5n 0  258007.5n {vdd}  262002.5n {vdd}  262007.5n 0
+ 266002.5n 0  266007.5n {vdd}  270002.5n {vdd}  270007.5n 0
+ 274002.5n 0  274007.5n {vdd}  278002.5n {vdd}  278007.5n 0
+ 282002.5n 0  282007.5n {vdd}  286002.5n {vdd}  286007.5n 0
+ 290002.5n 0  290007.5n {vdd}  294002.5n {vdd}  294007.5n 0
+ 298002.5n 0  298007.5n {vdd}  302002.5n {vdd}  302007.5n 0
+ 306002.5n 0  306007.5n {vdd}  310002.5n {vdd}  310007.5n 0
+ 314002.5n 0  314007.5n {vdd}  318002.5n {vdd}  318007.5n 0
+ 322002.5n 0  322007.5n {vdd}  326002.5n {vdd}  326007.5n 0
+ 330002.5n 0  330007.5n {vdd}  334002.5n {vdd}  334007.5n 0
+ 338002.5n 0  338007.5n {vdd}  342002.5n {vdd}  342007.5n 0
+ 346002.5n 0  346007.5n {vdd}  350002.5n {vdd}  350007.5n 0
+ 354002.5n 0  354007.5n {vdd}  358002.5n {vdd}  358007.5n 0
+ 362002.5n 0  362007.5n {vdd}  366002.5n {vdd}  366007.5n 0
+ 370002.5n 0  370007.5n {vdd}  374002.5n {vdd}  374007.5n 0
+ 378002.5n 0  378007.5n {vdd}  382002.5n {vdd}  382007.5n 0
+ 386002.5n 0  386007.5n {vdd}  390002.5n {vdd}  390007.5n 0
+ 394002.5n 0  394007.5n {vdd}  398002.5n {vdd}  398007.5n 0
+ 402002.5n 0  402007.5n {vdd}  406002.5n {vdd}  406007.5n 0
+ 410002.5n 0  410007.5n {vdd}  414002.5n {vdd}  414007.5n 0
+ 418002.5n 0  418007.5n {vdd}  422002.5n {vdd}  422007.5n 0
+ 426002.5n 0  426007.5n {vdd}  430002.5n {vdd}  430007.5n 0
+ 434002.5n 0  434007.5n {vdd}  438002.5n {vdd}  438007.5n 0
+ 442002.5n 0  442007.5n {vdd}  446002.5n {vdd}  446007.5n 0
+ 450002.5n 0  450007.5n {vdd}  454002.5n {vdd}  454007.5n 0
+ 458002.5n 0  458007.5n {vdd}  462002.5n {vdd}  462007.5n 0
+ 466002.5n 0  466007.5n {vdd}  470002.5n {vdd}  470007.5n 0
+ 474002.5n 0  474007.5n {vdd}  478002.5n {vdd}  478007.5n 0
+ 482002.5n 0  482007.5n {vdd}  486002.5n {vdd}  486007.5n 0
+ 490002.5n 0  490007.5n {vdd}  494002.5n {vdd}  494007.5n 0
+ 498002.5n 0  498007.5n {vdd}  502002.5n {vdd}  502007.5n 0
+ 506002.5n 0  506007.5n {vdd}  510002.5n {vdd}  510007.5n 0)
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
* The tran step is the dwell, so point k of the linearized plot lies 2.5 ns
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
