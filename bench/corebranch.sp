corebranch: branch delay of the core alone

* ---- parameters
* Hold the outputs at vo, near their own DC level, so that each branch node sees RF alone.
.param vcm=0.5 vo=0.4 flo=300e6
.csparam flo_v={flo}

* ---- supplies
VSS vss 0 0

* ---- every switch off, so that every branch conducts
VP0 p0 0 0
VP1 p1 0 0
VP2 p2 0 0
VP3 p3 0 0
VP4 p4 0 0
VP5 p5 0 0
VP6 p6 0 0
VP7 p7 0 0

* ---- RF differential about the common mode
VRFP rfp 0 dc {vcm} ac 0.5
VRFN rfn 0 dc {vcm} ac 0.5 180

* ---- core with held outputs
XCORE rfp rfn p0 p1 p2 p3 p4 p5 p6 p7 hip hin hqp hqn vss core
VHIP hip 0 {vo}
VHIN hin 0 {vo}
VHQP hqp 0 {vo}
VHQN hqn 0 {vo}

.control
set num_threads=1

* Read every branch node at 1, 3 and 5 f_LO. A node fed from RFN is negated, so that every
* phase sits near zero. The mean phase of the b nodes against the a nodes is printed as a delay
* for each output, and for each differential output as the mean of its two sides.
foreach h 1 3 5
  let fh = $h*flo_v
  ac lin 1 $&fh $&fh
  let worst = 0
  let sizemax = 0
  let ratiomin = 1e9
  let ratiomax = 0
  let oi = 0
  foreach out ip in qp qn
    let pa = 0
    let pb = 0
    let ma = 0
    let mb = 0
    foreach k 0 1 2 3 4 5 6 7
      * node type and feed side from the plan of design/core.spice, outputs in order
      if oi lt 2
        let isb = ($k eq 1) or ($k eq 2) or ($k eq 5) or ($k eq 6)
      else
        let isb = ($k eq 0) or ($k eq 3) or ($k eq 4) or ($k eq 7)
      end
      if oi = 0
        let fedn = $k lt 4
      end
      if oi = 1
        let fedn = $k gt 3
      end
      if oi = 2
        let fedn = ($k lt 2) or ($k gt 5)
      end
      if oi = 3
        let fedn = ($k gt 1) and ($k lt 6)
      end
      let sgn = 1 - 2*fedn
      let node = sgn*v(xcore.n{$out}{$k})
      if isb
        let pb = pb + ph(node)/4
        let mb = mb + abs(node)/4
      else
        let pa = pa + ph(node)/4
        let ma = ma + abs(node)/4
      end
    end
    let delay = (pa - pb)/(2*pi*fh)*1e12
    let ratio = mb/ma
    echo delay{$h}_{$out}_ps = $&delay
    if ratio < ratiomin
      let ratiomin = ratio
    end
    if ratio > ratiomax
      let ratiomax = ratio
    end

    * average the two sides of each differential output
    if (oi eq 0) or (oi eq 2)
      let first = delay
    else
      let pair = (first + delay)/2
      if oi eq 1
        echo delay{$h}_i_ps = $&pair
      else
        echo delay{$h}_q_ps = $&pair
      end
      if abs(pair) > sizemax
        let sizemax = abs(pair)
        let worst = pair
      end
    end
    let oi = oi + 1
  end
  echo delay{$h}_ps = $&sizemax
  echo delay{$h}_signed_ps = $&worst
  echo node_ratio{$h}_min = $&ratiomin
  echo node_ratio{$h}_max = $&ratiomax
  destroy
end
.endc
.end
