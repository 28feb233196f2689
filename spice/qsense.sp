.subckt qsense vctrl sample compare sign vdd vss

* STAGES
* Each inverter is zeroed by its own switch while sample is high. The switches open in
* order, about 0.2 ns apart, so that the next stage, still zeroing, stores part of the charge
* that each switch injects.
Cin vctrl x1 {50f*cscale} $ kT/C near 0.3 mV, 1.7 % of C2
Nstage1_p y1 x1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two lvt fins, about 10 uA, which zero Cin in about 0.5 ns
Nstage1_n y1 x1 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nswitch1_n x1 zero1 y1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ smallest pair, whose charges of opposite sign partly cancel
Nswitch1_p x1 zero1_b y1 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ccouple2 y1 x2 {6f*cscale} $ six times the next input's own capacitance, which divides its switch's charge
Nstage2_p y2 x2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ lvt, gain near 27, settles within the decision delay
Nstage2_n y2 x2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswitch2_n x2 zero2 y2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswitch2_p x2 zero2_b y2 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ccouple3 y2 x3 {6f*cscale}
Nstage3_p y3 x3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ as stage 2
Nstage3_n y3 x3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswitch3_n x3 zero3 y3 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswitch3_p x3 zero3_b y3 vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* LATCH
* The latch compares the last stage's input with its output, which the zeroing left equal,
* so that its own offset is divided by the whole gain. rose_b falls when vctrl rose.
Nlatch_tail tail clock vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6} $ as the input pair
Nlatch_in_x drain_x x3 tail vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6} $ slvt for headroom at mid supply
Nlatch_in_y drain_y y3 tail vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nlatch_n_x rose_b fell_b drain_x vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nlatch_n_y fell_b rose_b drain_y vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nlatch_p_x rose_b fell_b vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nlatch_p_y fell_b rose_b vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nlatch_reset_x rose_b clock vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nlatch_reset_y fell_b clock vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nlatch_reset_dx drain_x clock vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nlatch_reset_dy drain_y clock vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
* A tail left floating in reset gave Newton no operating point at -40 C.
Nlatch_reset_tail tail clock vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* RESULT
* The cross-coupled pair keeps the decision while the latch is reset.
Nset_pa sign_q rose_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nset_pb sign_q sign_qb vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nset_na sign_q rose_b set_stack vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nset_nb set_stack sign_qb vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_pa sign_qb fell_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_pb sign_qb sign_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_na sign_qb fell_b reset_stack vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_nb reset_stack sign_q vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsign_b_p sign_b sign_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsign_b_n sign_b sign_q vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsign_p sign sign_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ drives the logic's input
Nsign_n sign sign_b vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* DECISION CLOCK
* The latch fires 0.7 to 1.25 ns after compare rises (1 ns at tt), once the stages have settled
* on the step. It resets when both compare and sample have fallen: a reset while the first
* switch is still closed reaches x1 through the three stages, and a compare that fell 30 ps
* ahead of sample then turned steps of 20 uV into rises.
Ncompare_b_p compare_b compare vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncompare_b_n compare_b compare vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rcompare compare_b compare_rc {150k*rscale}
Ccompare compare_rc vss {8f*cscale} $ 1.2 ns with Rcompare
Ncompare_late_p compare_late compare_rc vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncompare_late_n compare_late compare_rc vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nclock_pa clock_b compare clock_series vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two in series, as fast as the single device that compare alone once drove
Nclock_pc clock_series sample vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nclock_pb clock_b compare_late vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nclock_na clock_b compare clock_stack vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nclock_nc clock_b sample clock_stack vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nclock_nb clock_stack compare_late vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nclock_p clock clock_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ drives the tail and five resets
Nclock_n clock clock_b vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* ZEROING CLOCKS
* While a decision is pending (compare high, latch undecided) zeroing waits, and it stops
* at once when sample falls. Each later stage follows by one stagger delay.
* Zeroing also waits for sample_late, so that a sample which rises ahead of compare cannot close
* the first switch before the latch has fired. A gate on compare_late cannot do this, because
* such a sample leaves every input at the levels of the zeroed start (sample high, compare low)
* that the operating points of the decks take.
Ndecided_pa decided rose_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ndecided_pb decided fell_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ndecided_na decided rose_b decided_stack vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ndecided_nb decided_stack fell_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nundecided_p undecided decided vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nundecided_n undecided decided vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Npending_pa pending_b compare vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Npending_pb pending_b undecided vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Npending_na pending_b compare pending_stack vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Npending_nb pending_stack undecided vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsample_b_p sample_b sample vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsample_b_n sample_b sample vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsample sample_b sample_rc {60k*rscale}
Csample sample_rc vss {8f*cscale} $ about 0.5 ns, far above the skew of the two pins and below the decision delay
Nsample_late_p sample_late sample_rc vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsample_late_n sample_late sample_rc vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero1_pa zero1_b sample vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero1_pb zero1_b pending_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero1_pc zero1_b sample_late vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero1_na zero1_b sample zero1_stack vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ three in series start the zeroing as soon as the two of one fin did
Nzero1_nb zero1_stack pending_b zero1_stack_late vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nzero1_nc zero1_stack_late sample_late vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nzero1_p zero1 zero1_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero1_n zero1 zero1_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rstagger2 zero1_b stagger2 {30k*rscale}
Cstagger2 stagger2 vss {8f*cscale} $ about 0.2 ns
Nzero2_p zero2 stagger2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero2_n zero2 stagger2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero2_b_p zero2_b zero2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero2_b_n zero2_b zero2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rstagger3 zero2_b stagger3 {30k*rscale}
Cstagger3 stagger3 vss {8f*cscale}
Nzero3_p zero3 stagger3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero3_n zero3 stagger3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero3_b_p zero3_b zero3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero3_b_n zero3_b zero3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* WIRE LOADS
Cw_vctrl vctrl vss {wload}
Cw_x1 x1 vss {wload}
Cw_y1 y1 vss {wload}
Cw_zero1 zero1 vss {wload}
Cw_zero1_b zero1_b vss {wload}
Cw_x2 x2 vss {wload}
Cw_y2 y2 vss {wload}
Cw_zero2 zero2 vss {wload}
Cw_zero2_b zero2_b vss {wload}
Cw_x3 x3 vss {wload}
Cw_y3 y3 vss {wload}
Cw_zero3 zero3 vss {wload}
Cw_zero3_b zero3_b vss {wload}
Cw_tail tail vss {wload}
Cw_clock clock vss {wload}
Cw_drain_x drain_x vss {wload}
Cw_drain_y drain_y vss {wload}
Cw_rose_b rose_b vss {wload}
Cw_fell_b fell_b vss {wload}
Cw_sign_q sign_q vss {wload}
Cw_sign_qb sign_qb vss {wload}
Cw_set_stack set_stack vss {wload}
Cw_reset_stack reset_stack vss {wload}
Cw_sign_b sign_b vss {wload}
Cw_sign sign vss {wload}
Cw_compare_b compare_b vss {wload}
Cw_compare compare vss {wload}
Cw_compare_rc compare_rc vss {wload}
Cw_compare_late compare_late vss {wload}
Cw_clock_b clock_b vss {wload}
Cw_clock_stack clock_stack vss {wload}
Cw_clock_series clock_series vss {wload}
Cw_decided decided vss {wload}
Cw_decided_stack decided_stack vss {wload}
Cw_undecided undecided vss {wload}
Cw_pending_b pending_b vss {wload}
Cw_pending_stack pending_stack vss {wload}
Cw_sample sample vss {wload}
Cw_zero1_stack zero1_stack vss {wload}
Cw_zero1_stack_late zero1_stack_late vss {wload}
Cw_sample_b sample_b vss {wload}
Cw_sample_rc sample_rc vss {wload}
Cw_sample_late sample_late vss {wload}
Cw_stagger2 stagger2 vss {wload}
Cw_stagger3 stagger3 vss {wload}

.ends qsense
