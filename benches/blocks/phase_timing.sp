phase_timing: phase generator edges, gaps and current at 40 MHz and 200 MHz

* supplies, one per phase generator so that each current is its own
VSUPA sup_a 0 {vdd}
RSUPA sup_a vdd_a 10
VSUPB sup_b 0 {vdd}
RSUPB sup_b vdd_b 10
VDRV vdrv 0 {vdd}

* clocks through standard-cell drivers, enable rises while CK is high
VCKA cka_src 0 PULSE(0 {vdd} 0 50p 50p 12.45n 25n)
VCKB ckb_src 0 PULSE(0 {vdd} 0 50p 50p 2.45n 5n)
VEN en_src 0 PULSE(0 {vdd} 31n 100p 100p 1 2)
XDCKA ck_a cka_src vdrv 0 sg13g2_buf_1
XDCKB ck_b ckb_src vdrv 0 sg13g2_buf_1
XDENA en_a en_src vdrv 0 sg13g2_buf_1
XDENB en_b en_src vdrv 0 sg13g2_buf_1

* devices under test
XPGA vdd_a 0 ck_a en_a rstb_a dchg_a int_a intb_a fout_a phase_gen
XPGB vdd_b 0 ck_b en_b rstb_b dchg_b int_b intb_b fout_b phase_gen

* port wire loads
CCKA ck_a 0 10f
CENA en_a 0 10f
CRSTA rstb_a 0 10f
CDCHGA dchg_a 0 10f
CINTA int_a 0 10f
CINTBA intb_a 0 10f
CFOUTA fout_a 0 10f
CCKB ck_b 0 10f
CENB en_b 0 10f
CRSTB rstb_b 0 10f
CDCHGB dchg_b 0 10f
CINTB int_b 0 10f
CINTBB intb_b 0 10f
CFOUTB fout_b 0 10f

* next stages: C0 precharge PMOS, R0 switch NMOS, integrator switches, FOUT pad load
XMRSTA vdrv rstb_a vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMDCHGA 0 dchg_a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CSWA int_a 0 5f
CSWBA intb_a 0 5f
CLOADA fout_a 0 100f
XMRSTB vdrv rstb_b vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMDCHGB 0 dchg_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CSWB int_b 0 5f
CSWBB intb_b 0 5f
CLOADB fout_b 0 100f

.control
set num_threads=1
save sup_a i(VSUPA) ck_a rstb_a dchg_a int_a intb_a fout_a ck_b rstb_b dchg_b int_b intb_b fout_b
tran 10p 400n 0 100p

meas tran vsup find v(sup_a) at=1n
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let cfout = 100e-15

* idle state before EN
meas tran idle_rst find v(rstb_a) at=25n
meas tran idle_dchg find v(dchg_a) at=25n
meas tran idle_int find v(int_a) at=25n
meas tran idle_intb find v(intb_a) at=25n
meas tran idle_fout find v(fout_a) at=25n
let idle_ok = (idle_rst lt 0.1*vsup) & (idle_dchg lt 0.1*vsup) & (idle_int lt 0.1*vsup) & (idle_fout lt 0.1*vsup) & (idle_intb gt 0.9*vsup)

* 40 MHz, third frame
meas tran per_a trig v(ck_a) val=$&vh rise=5 targ v(ck_a) val=$&vh rise=9
let per_a = per_a/4
let per_a_ns = per_a*1e9
meas tran rstr_a when v(rstb_a)=$&vh rise=3
meas tran rstf_a when v(rstb_a)=$&vh fall=3
meas tran dchgr_a when v(dchg_a)=$&vh rise=3
meas tran dchgf_a when v(dchg_a)=$&vh fall=3
meas tran intr_a when v(int_a)=$&vh rise=3
meas tran intf_a when v(int_a)=$&vh fall=3
meas tran intbf_a when v(intb_a)=$&vh fall=3
meas tran foutr2_a when v(fout_a)=$&vh rise=2
meas tran foutf2_a when v(fout_a)=$&vh fall=2
meas tran foutr4_a when v(fout_a)=$&vh rise=4
meas tran fout_tr trig v(fout_a) val=$&v10 rise=3 targ v(fout_a) val=$&v90 rise=3
meas tran isup_a avg i(VSUPA) from=$&foutr2_a to=$&foutr4_a
let dchg_skew_ps = (dchgf_a - dchgr_a - per_a)*1e12
let gap_rst_dchg_ns = (dchgr_a - rstr_a)*1e9
let gap_dchg_int_ns = (intr_a - dchgf_a)*1e9
let gap_int_rst_ns = (rstf_a - intf_a)*1e9
let int_skew_ps = (intbf_a - intr_a)*1e12
let fout_period = (foutr4_a - foutr2_a)/2
let fout_duty_pct = 100*(foutf2_a - foutr2_a)/fout_period
let fout_mhz = 1e-6/fout_period
let fout_rise_ns = fout_tr*1e9
let idd_total_ua = -isup_a*1e6
let idd_ua = idd_total_ua - cfout*vsup/fout_period*1e6

* 200 MHz, fifteenth frame
meas tran per_b trig v(ck_b) val=$&vh rise=60 targ v(ck_b) val=$&vh rise=70
let per_b = per_b/10
meas tran rstr_b when v(rstb_b)=$&vh rise=15
meas tran rstf_b when v(rstb_b)=$&vh fall=15
meas tran dchgr_b when v(dchg_b)=$&vh rise=15
meas tran dchgf_b when v(dchg_b)=$&vh fall=15
meas tran intr_b when v(int_b)=$&vh rise=15
meas tran intf_b when v(int_b)=$&vh fall=15
meas tran intbf_b when v(intb_b)=$&vh fall=15
meas tran intbr_b when v(intb_b)=$&vh rise=15
meas tran foutr_b when v(fout_b)=$&vh rise=13
meas tran foutf_b when v(fout_b)=$&vh fall=13
meas tran foutr2_b when v(fout_b)=$&vh rise=15
let skew_b_ps = (dchgf_b - dchgr_b - per_b)*1e12
let gap_rst_dchg_200mhz_ns = (dchgr_b - rstr_b)*1e9
let gap_dchg_int_200mhz_ns = (intr_b - dchgf_b)*1e9
let gap_int_rst_200mhz_ns = (rstf_b - intf_b)*1e9
let fout_period_b = (foutr2_b - foutr_b)/2
let fout_duty_b = 100*(foutf_b - foutr_b)/fout_period_b
let int_width_b = intf_b - intr_b
let intb_width_b = intbr_b - intbf_b
let ok_dchg = abs(skew_b_ps) lt 50
let ok_gaps = (gap_rst_dchg_200mhz_ns gt 0.3) & (gap_dchg_int_200mhz_ns gt 0.3) & (gap_int_rst_200mhz_ns gt 0)
let ok_fout = (abs(fout_period_b/(4*per_b) - 1) lt 0.001) & (abs(fout_duty_b - 50) lt 5)
let ok_int = (abs(int_width_b/per_b - 1) lt 0.05) & (abs(intb_width_b/per_b - 1) lt 0.05)
let works_200mhz = ok_dchg & ok_gaps & ok_fout & ok_int

echo "idle_ok = $&idle_ok"
echo "ck_period_ns = $&per_a_ns"
echo "dchg_skew_ps = $&dchg_skew_ps"
echo "gap_rst_dchg_ns = $&gap_rst_dchg_ns"
echo "gap_dchg_int_ns = $&gap_dchg_int_ns"
echo "gap_int_rst_ns = $&gap_int_rst_ns"
echo "int_skew_ps = $&int_skew_ps"
echo "fout_duty_pct = $&fout_duty_pct"
echo "fout_mhz = $&fout_mhz"
echo "fout_rise_ns = $&fout_rise_ns"
echo "idd_total_ua = $&idd_total_ua"
echo "idd_ua = $&idd_ua"
echo "dchg_skew_200mhz_ps = $&skew_b_ps"
echo "gap_rst_dchg_200mhz_ns = $&gap_rst_dchg_200mhz_ns"
echo "gap_dchg_int_200mhz_ns = $&gap_dchg_int_200mhz_ns"
echo "gap_int_rst_200mhz_ns = $&gap_int_rst_200mhz_ns"
echo "fout_duty_200mhz_pct = $&fout_duty_b"
echo "works_200mhz = $&works_200mhz"
.endc
.end
