* tokbiq: the analog top. Filter core, bias, calibration replica and comparator, with the level
* shifters through which the calibration logic reaches them (vddd -> vdda) and back (vdda -> vddd).
* .subckt tokbiq in lp bp hp vmid iref vdda vddd vss cc4 cc3 cc2 cc1 cc0 rc4 rc3 rc2 rc1 rc0
* +              rep_rst rep_run cmp_clk cmp_out bias_ok
*   in lp bp hp        filter input and outputs (about vmid)
*   vmid iref          the bench's mid-rail reference and 10 uA reference current
*   cc4..cc0           core_code (vddd logic levels), the filter's trim code, MSB first
*   rc4..rc0           rep_code, the replica's trial code during the search
*   rep_rst rep_run    replica reset and run (vddd), cmp_clk the comparator strobe (vddd)
*   cmp_out bias_ok    vddd-level results for the logic
* Logic enters only through lvlshift and leaves only through the comparator's own down-shifted
* output and lvldown. One vdddsense holds the shifters while vddd is down. One ground, vss. The
* core code passes one retiming point in the vdda domain (cells/coderetime.spice).
.subckt tokbiq in lp bp hp vmid iref vdda vddd vss cc4 cc3 cc2 cc1 cc0 rc4 rc3 rc2 rc1 rc0
+ rep_rst rep_run cmp_clk cmp_out bias_ok
xbias iref ib1 ib2 ib3 vcasn vcasp bias_ok_a vmidf vdda vss bias
xcore in lp bp hp vmid k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 ib1 ib2 ib3 vcasn vcasp vdda vss core
xrep vmid rst_a run_a r4 r3 r2 r1 r0 rb4 rb3 rb2 rb1 rb0 vrep vth vmidf vdda vss replica
xcmp vrep vth clk_a cmp_out vdda vddd vss comparator
* ---- vddd-presence detector: vdn is high (vup low) while vddd is down and holds every shifter's
*      output defined (y low, yb high) with no path through it; vdn at 0 V, vup at vdda once vddd
*      is up
xvds vddd vdn vup vdda vss vdddsense
* ---- shifters: core code, replica code, replica reset and run, comparator strobe
xlc4 cc4 c4 cb4 vdn vup vddd vdda vss lvlshift
xlc3 cc3 c3 cb3 vdn vup vddd vdda vss lvlshift
xlc2 cc2 c2 cb2 vdn vup vddd vdda vss lvlshift
xlc1 cc1 c1 cb1 vdn vup vddd vdda vss lvlshift
xlc0 cc0 c0 cb0 vdn vup vddd vdda vss lvlshift
* ---- the core code's one retiming point and its drivers (cells/coderetime.spice)
xret c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss coderetime
xlr4 rc4 r4 rb4 vdn vup vddd vdda vss lvlshift
xlr3 rc3 r3 rb3 vdn vup vddd vdda vss lvlshift
xlr2 rc2 r2 rb2 vdn vup vddd vdda vss lvlshift
xlr1 rc1 r1 rb1 vdn vup vddd vdda vss lvlshift
xlr0 rc0 r0 rb0 vdn vup vddd vdda vss lvlshift
* rst and run: identical shifters (their falling edges bound the charge window)
xlrst rep_rst rst_a rstb_a vdn vup vddd vdda vss lvlshift
xlrun rep_run run_a runb_a vdn vup vddd vdda vss lvlshift
xlclk cmp_clk clk_a clkb_a vdn vup vddd vdda vss lvlshift
* ---- bias_ok back to the logic rail
xldn bias_ok_a bias_ok vddd vss lvldown
* ---- estimated wire loads: code lines run to three arrays across the core (about 1 mm: 100 fF);
*      replica and strobe lines are short (30 fF)
xwk4 k4 vss cparasitic c=100f
xwk3 k3 vss cparasitic c=100f
xwk2 k2 vss cparasitic c=100f
xwk1 k1 vss cparasitic c=100f
xwk0 k0 vss cparasitic c=100f
xwkb4 kb4 vss cparasitic c=100f
xwkb3 kb3 vss cparasitic c=100f
xwkb2 kb2 vss cparasitic c=100f
xwkb1 kb1 vss cparasitic c=100f
xwkb0 kb0 vss cparasitic c=100f
xwrst rst_a vss cparasitic c=30f
xwrun run_a vss cparasitic c=30f
xwclk clk_a vss cparasitic c=30f
* ---- vdn and vup run to the 13 shifters (about 0.5 mm: 50 fF each)
xwvdn vdn vss cparasitic c=50f
xwvup vup vss cparasitic c=50f
* ---- bias lines from the bias block to the three OTRAs across the core (about 600 um at about
*      0.1 fF/um: 60 fF each): the cascode gates and the three bias currents' diode nodes
xwcn vcasn vss cparasitic c=60f
xwcp vcasp vss cparasitic c=60f
xwib1 ib1 vss cparasitic c=60f
xwib2 ib2 vss cparasitic c=60f
xwib3 ib3 vss cparasitic c=60f
* ---- logic-side outputs: bias_ok and cmp_out run to the calibration logic (about 200 um, 20 fF)
xwbok bias_ok vss cparasitic c=20f
xwcmp cmp_out vss cparasitic c=20f
.ends tokbiq
