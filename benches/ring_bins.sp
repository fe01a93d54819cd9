Vettle ring code bins

* Window timing
* The window opens 1 us after arm, as in ring.sp, and its length tw is swept.
.param tw = 100n
.param topen = 1.2u
.param tclose = {topen+tw}
.param tfree = 10u
.param k3 = 1 k2 = 0 k1 = 0 k0 = 0

.include $ROOT/benches/ring_fixture.sp

.control
set num_threads=1
save ring_clk tap1 tap2 tap3 tap4 vddd_src

* Sweep settings
* The sweep spans two ring periods from 1.5 periods on, in steps of half a
* stage delay. Each code edge is then found to 1/16 of a stage delay by
* halving the interval between the two sweep points around it.
let periods_from = 1.5
let periods_span = 2
let steps = 40
let halvings = 3
let settle = 50n

* Measure the period in a long window
let t_open = 1.2u
let t_stop = t_open+60n
set t_stop = $&t_stop
tran 0.5n $t_stop
let th = 0.5*v(vddd_src)[0]
let t_a = -1
let t_b = -1
meas tran t_a when v(ring_clk)=$&th rise=2
meas tran t_b when v(ring_clk)=$&th rise=4
if (t_a lt 0)|(t_b le t_a)
  echo "error: the ring did not run"
  quit 1
end
let period = (t_b-t_a)/2
let period_ns = 1e9*period
print period_ns
set period = $&period

* Set up the sweep and the edge search
* Vectors made in the constants plot survive each new transient.
setplot const
let period = $period
let dt = periods_span*period/steps
let tw_list = vector(steps+1)*dt+periods_from*period
let code_list = vector(steps+1)*0
let seen = vector(200)*0
let edge_tw = vector(200)*0
let bubbles = 0
let searching = 0
let scanning = 0
let finished = 0
let k = 0
let m = 0
let target = 0
let low = 0
let high = 0
let tw_now = tw_list[0]

* Run one conversion per pass and decode it as the logic does
* code = 5 x edges + phase - 4, where phase counts the taps n1 to n4 that
* have followed the last n0 edge.
while finished eq 0
  alterparam tw = $&tw_now
  reset
  let t_read = t_open+tw_now+settle
  set t_read = $&t_read
  tran 0.5n $t_read
  let th = 0.5*v(vddd_src)[0]
  let hi = v(ring_clk) gt th
  let n = length(hi)
  let edges = floor(mean(abs(hi[1,n-1]-hi[0,n-2]))*(n-1)+0.5)
  let level = edges-2*floor(edges/2)
  let tap1_hi = v(tap1)[n-1] gt th
  let tap2_hi = v(tap2)[n-1] gt th
  let tap3_hi = v(tap3)[n-1] gt th
  let tap4_hi = v(tap4)[n-1] gt th
  let followed1 = abs(tap1_hi-level)
  let followed2 = abs(tap2_hi-(1-level))
  let followed3 = abs(tap3_hi-level)
  let followed4 = abs(tap4_hi-(1-level))
  let phase = followed1+followed2+followed3+followed4
  let code = 5*edges+phase-4
  let bubbles = bubbles+(followed2 gt followed1)+(followed3 gt followed2)+(followed4 gt followed3)
  let seen[code] = seen[code]+1
  let tw_ns = 1e9*tw_now
  echo "bins: tw_ns $&tw_ns edges $&edges taps $&tap1_hi $&tap2_hi $&tap3_hi $&tap4_hi phase $&phase code $&code"

  * Step the sweep, then halve towards each code edge in turn
  if searching eq 0
    let code_list[k] = code
    let k = k+1
    if k gt steps
      let searching = 1
      let k = 0
      let target = code_list[0]+1
    end
  else
    if code ge target
      let high = tw_now
    else
      let low = tw_now
    end
    let m = m+1
    if m ge halvings
      let edge_tw[target] = (low+high)/2
      let target = target+1
      let m = 0
    end
  end
  if searching eq 0
    let tw_now = tw_list[k]
  else
    if m eq 0
      let scanning = 1
      while scanning
        if k ge steps
          let scanning = 0
        else
          if target gt code_list[k+1]
            let k = k+1
          else
            let scanning = 0
          end
        end
      end
      if k ge steps
        let finished = 1
      else
        let low = tw_list[k]
        let high = tw_list[k+1]
      end
    end
    let tw_now = (low+high)/2
  end
end

* Report the bin of every code between the first and the last
* The first and last codes of the sweep are cut by its ends and are left out.
let code_first = code_list[0]
let code_last = code_list[steps]
let reversals = 0
let k = 1
while k le steps
  let reversals = reversals+(code_list[k] lt code_list[k-1])
  let k = k+1
end
let inner = code_last-code_first-1
let bin_ns = vector(inner)*0
let bins_missing = 0
let k = 0
while k lt inner
  let c = code_first+1+k
  let bin_ns[k] = 1e9*(edge_tw[c+1]-edge_tw[c])
  let bins_missing = bins_missing+(seen[c] eq 0)
  let k = k+1
end
let step_ns = 1e9*period/10
let bin_mean_ns = mean(bin_ns)
let bin_spread_pct = 100*(vecmax(bin_ns)-vecmin(bin_ns))/bin_mean_ns
let bin_worst_pct = 100*max(vecmax(bin_ns)-bin_mean_ns, bin_mean_ns-vecmin(bin_ns))/bin_mean_ns
print code_first code_last
let k = 0
while k lt inner
  let c = code_first+1+k
  let width = bin_ns[k]
  echo "bin: code $&c width_ns $&width"
  let k = k+1
end
print step_ns bin_mean_ns bins_missing bin_spread_pct bin_worst_pct reversals bubbles
.endc
.end
