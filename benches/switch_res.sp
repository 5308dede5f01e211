Path resistance of the switch matrix in its six states
* Six copies of ns_switch6, one per state, each channel drawing 1 uA from buses at 1.6 V.
* State s asserts SELH(1 + s mod 3), and SELH4 for s below 3 or SELH5 otherwise.

.param vddh=3.3 vbus=1.6

* supplies
vvddh VDDH 0 {vddh}
vbus BUS 0 {vbus}

* state 0: SELH1 and SELH4
x0 BUS BUS BUS BUS BUS BUS C0_0 C0_1 C0_2 C0_3 C0_4 C0_5 VDDH 0 0 VDDH 0 0 ns_switch6
* state 1: SELH2 and SELH4
x1 BUS BUS BUS BUS BUS BUS C1_0 C1_1 C1_2 C1_3 C1_4 C1_5 0 VDDH 0 VDDH 0 0 ns_switch6
* state 2: SELH3 and SELH4
x2 BUS BUS BUS BUS BUS BUS C2_0 C2_1 C2_2 C2_3 C2_4 C2_5 0 0 VDDH VDDH 0 0 ns_switch6
* state 3: SELH1 and SELH5
x3 BUS BUS BUS BUS BUS BUS C3_0 C3_1 C3_2 C3_3 C3_4 C3_5 VDDH 0 0 0 VDDH 0 ns_switch6
* state 4: SELH2 and SELH5
x4 BUS BUS BUS BUS BUS BUS C4_0 C4_1 C4_2 C4_3 C4_4 C4_5 0 VDDH 0 0 VDDH 0 ns_switch6
* state 5: SELH3 and SELH5
x5 BUS BUS BUS BUS BUS BUS C5_0 C5_1 C5_2 C5_3 C5_4 C5_5 0 0 VDDH 0 VDDH 0 ns_switch6

* test current out of every channel
i0_0 C0_0 0 1u
i0_1 C0_1 0 1u
i0_2 C0_2 0 1u
i0_3 C0_3 0 1u
i0_4 C0_4 0 1u
i0_5 C0_5 0 1u
i1_0 C1_0 0 1u
i1_1 C1_1 0 1u
i1_2 C1_2 0 1u
i1_3 C1_3 0 1u
i1_4 C1_4 0 1u
i1_5 C1_5 0 1u
i2_0 C2_0 0 1u
i2_1 C2_1 0 1u
i2_2 C2_2 0 1u
i2_3 C2_3 0 1u
i2_4 C2_4 0 1u
i2_5 C2_5 0 1u
i3_0 C3_0 0 1u
i3_1 C3_1 0 1u
i3_2 C3_2 0 1u
i3_3 C3_3 0 1u
i3_4 C3_4 0 1u
i3_5 C3_5 0 1u
i4_0 C4_0 0 1u
i4_1 C4_1 0 1u
i4_2 C4_2 0 1u
i4_3 C4_3 0 1u
i4_4 C4_4 0 1u
i4_5 C4_5 0 1u
i5_0 C5_0 0 1u
i5_1 C5_1 0 1u
i5_2 C5_2 0 1u
i5_3 C5_3 0 1u
i5_4 C5_4 0 1u
i5_5 C5_5 0 1u

.control
set num_threads=1
op

* resistance of each path, worst over the six channels of each state
let worst = 0
foreach state 0 1 2 3 4 5
  let state_worst = 0
  foreach channel 0 1 2 3 4 5
    let r = (v(bus) - v(c{$state}_{$channel})) / 1e-6 / 1e3
    if r > state_worst
      let state_worst = r
    end
  end
  echo "state $state: worst path $&state_worst kohm"
  if state_worst > worst
    let worst = state_worst
  end
end
echo "r_kohm = $&worst"
rusage all
.endc
.end
