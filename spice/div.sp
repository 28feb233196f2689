.subckt div in nsel2 nsel1 nsel0 mod pd out vdd vss
* pd holds q1 and q2 high, which stops the counter's clock, and sets the counter to s6 with out
* low. Each reset device drives a node whose own drivers are off in that state, so none fights,
* and every node has a DC path while pd is high. The first input edge after pd falls starts s0.
* In the prescaler pd cuts the precharge and clears the precharge node, which then holds the
* output high. Nothing is added on q1, q2 or inside the evaluate stacks, which set the top
* frequency.

* PRESCALER
* Every device but the output inverter is slvt, and the latch stacks are wider, because with lvt
* and single fins the divider lost swallows at ss_hot_rlow with 2x wire loads.
* q1 flop, next q1 = NOR(q1, q2)
Nq1_latch_p1 q1_latch_a q2 vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two fins, the three-high stack must charge in half a period
Nq1_latch_p2 q1_latch_b q1 q1_latch_a vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nq1_latch_p3 q1_latch in q1_latch_b vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nq1_latch_n1 q1_latch q1 vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq1_latch_n2 q1_latch q2 vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq1_enable q1_supply pd vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two fins, so the stack slows the precharge little
Nq1_charge_p q1_charge in q1_supply vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ single fins elsewhere on in, light load on the ring's output
Nq1_charge_n1 q1_charge q1_latch q1_charge_a vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq1_charge_n2 q1_charge_a in vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
* The clocked nmos sits next to the output so that a held output shares no charge as the clock falls.
Nq1_drive_p q1 q1_charge vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq1_drive_n1 q1 in q1_drive_a vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq1_drive_n2 q1_drive_a q1_charge vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq1_clear q1_charge pd vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin, a drain on the dynamic node and none in the stack

* q2 flop, next q2 = q1 AND NOT swallow_n
Nq2_latch_p1 q2_latch_a swallow_n vdd vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6} $ three fins, charges with q1_n and swallow_n both late
Nq2_latch_p2 q2_latch_b q1_n q2_latch_a vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nq2_latch_p3 q2_latch in q2_latch_b vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nq2_latch_n1 q2_latch q1_n vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq2_latch_n2 q2_latch swallow_n vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq2_enable q2_supply pd vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two fins, so the stack slows the precharge little
Nq2_charge_p q2_charge in q2_supply vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq2_charge_n1 q2_charge q2_latch q2_charge_a vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq2_charge_n2 q2_charge_a in vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq2_drive_p q2 q2_charge vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq2_drive_n1 q2 in q2_drive_a vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq2_drive_n2 q2_drive_a q2_charge vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nq2_clear q2_charge pd vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin, a drain on the dynamic node and none in the stack

* q2's copy of NOT q1 and the counter clock, which rises at each swallow decision
* q2_latch has an inverter of its own, because the counter's clock gates load a shared one so much
* that the latch charges too late.
Nq1_n_p q1_n q1 vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin, q2_latch alone
Nq1_n_n q1_n q1 vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nprescaled_p prescaled q1 vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two fins for the counter's 40n clock gates
Nprescaled_n prescaled q1 vss vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* COUNTER
* One division is seven prescaler cycles s0 to s6 with (a, b, t) = 111, 011, 001, 101, 010, 000, 100.
* a and b divide by 4 while t is low and by 3 while t is high, and t toggles as b rises.
* a_n flop, next a = NOR(b, a AND t)
Na_n_latch_p1 a_n_latch_a a_n vdd vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ a and b 40n against flicker, slvt for f/2 at 2x wires
Na_n_latch_p2 a_n_latch_b t_n a_n_latch_a vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_latch_p3 a_n_latch_b b_n vdd vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_latch_p4 a_n_latch prescaled a_n_latch_b vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_latch_n1 a_n_latch b_n a_n_latch_c vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_latch_n2 a_n_latch_c a_n vss vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_latch_n3 a_n_latch_c t_n vss vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_charge_p a_n_charge prescaled vdd vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_charge_n1 a_n_charge a_n_latch a_n_charge_a vss nmos_slvt l=40n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two fins, smaller held-high dip
Na_n_charge_n2 a_n_charge_a prescaled vss vss nmos_slvt l=40n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Na_n_drive_p a_n a_n_charge vdd vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_drive_n1 a_n prescaled a_n_drive_a vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_drive_n2 a_n_drive_a a_n_charge vss vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Na_n_reset a_n pd vss vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin at the counter's 40n, its node's drivers are off in reset

* b flop, next b = a
Nb_latch_p1 b_latch_a a_n vdd vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nb_latch_p2 b_latch prescaled b_latch_a vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nb_latch_n b_latch a_n vss vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nb_charge_p b_charge prescaled vdd vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nb_charge_n1 b_charge b_latch b_charge_a vss nmos_slvt l=40n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nb_charge_n2 b_charge_a prescaled vss vss nmos_slvt l=40n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nb_drive_p b b_charge vdd vdd pmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nb_drive_n1 b prescaled b_drive_a vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nb_drive_n2 b_drive_a b_charge vss vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nb_reset b pd vss vss nmos_slvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin at the counter's 40n, its node's drivers are off in reset
Nb_n_p b_n b vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ 20n, clocks t
Nb_n_n b_n b vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* t toggle on the falling edge of b_n
* b dips by up to 0.3 V when it stays high across a clock edge, so t is clocked from the clean b_n.
* From s3 to s4 t falls after b rises, so the swallow gate sees s1 and s2 for a moment. b_n, t and
* t_n are 20n to end that well before q2 samples swallow_n, which a mismatch draw at 40n did not.
Nt_latch_p t_latch t vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ 20n, t settles early in s4
Nt_latch_n1 t_latch b_n t_latch_a vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nt_latch_n2 t_latch_a t vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nt_charge_n t_charge b_n vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nt_charge_p1 t_charge t_latch t_charge_a vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two fins for out's edge
Nt_charge_p2 t_charge_a b_n vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nt_drive_n t t_charge vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nt_drive_p1 t b_n t_drive_a vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nt_drive_p2 t_drive_a t_charge vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nt_reset t pd vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin, its node's drivers are off in reset
Nt_n_p t_n t vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nt_n_n t_n t vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* SWALLOW
* swallow_n low at the end of a cycle stretches the next one by an input period. It is low for
* nsel2 in s1 s2 s4 s5, nsel1 in s2 s5, nsel0 in s1 and extra in s0, so every extra period falls
* inside the division. nsel is first read at the end of s1, at least four input periods after the
* division starts, and a change made just after out rises counts from that division on.
* The extra devices sit next to the output so that mod does not change the load on t as out rises.
Nswallow_n1 swallow_n a_n swallow_c vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ 20n, decides within two input periods
Nswallow_n2 swallow_c nsel2 vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_n3 swallow_c b_n swallow_d vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_n4 swallow_d nsel1 vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_n5 swallow_c b swallow_e vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_n6 swallow_e t swallow_f vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_n7 swallow_f nsel0 vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_n8 swallow_n extra vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_p1 swallow_a a_n vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_p2 swallow_g nsel2 vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_p3 swallow_h nsel1 swallow_g vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_p4 swallow_h b_n swallow_g vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_p5 swallow_a nsel0 swallow_h vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_p6 swallow_a b swallow_h vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_p7 swallow_a t swallow_h vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nswallow_p8 swallow_n extra swallow_a vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* MODULUS RETIME
* mod is sampled as sample_n falls at the start of s0, 43 ps before out rises at tt (33 ps at
* ff_cold, 57 ps at ss_hot), so a value set after rising edge k stretches the division that starts
* at edge k + 1. Its setup and hold, 20 to 30 ps around that edge, were measured on the lvt divider.
* own copy of b_n, keeps the latch load off t's clock
Nsample_n_p sample_n b vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsample_n_n sample_n b vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
* n latch, open outside s0
Nextra_latch_p extra_latch mod vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nextra_latch_n1 extra_latch a_n extra_latch_a vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nextra_latch_n2 extra_latch sample_n extra_latch_a vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nextra_latch_n3 extra_latch_a mod vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
* extra high through s0 when the sampled mod is 1
Nextra_n1 extra a_n vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nextra_n2 extra sample_n vss vss nmos_slvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nextra_p1 extra extra_latch extra_a vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ 20n and two fins, short hold
Nextra_p2 extra_a a_n extra_b vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nextra_p3 extra_b sample_n vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* OUTPUT
Nout_p out t_n vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6} $ 15 ps rise into 2 fF
Nout_n out t_n vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}

* WIRE LOADS
Cw_in in vss {wload}
Cw_nsel2 nsel2 vss {wload}
Cw_nsel1 nsel1 vss {wload}
Cw_nsel0 nsel0 vss {wload}
Cw_mod mod vss {wload}
Cw_pd pd vss {wload}
Cw_out out vss {wload}
Cw_a_n a_n vss {wload}
Cw_a_n_charge a_n_charge vss {wload}
Cw_a_n_charge_a a_n_charge_a vss {wload}
Cw_a_n_drive_a a_n_drive_a vss {wload}
Cw_a_n_latch a_n_latch vss {wload}
Cw_a_n_latch_a a_n_latch_a vss {wload}
Cw_a_n_latch_b a_n_latch_b vss {wload}
Cw_a_n_latch_c a_n_latch_c vss {wload}
Cw_b b vss {wload}
Cw_b_charge b_charge vss {wload}
Cw_b_charge_a b_charge_a vss {wload}
Cw_b_drive_a b_drive_a vss {wload}
Cw_b_latch b_latch vss {wload}
Cw_b_latch_a b_latch_a vss {wload}
Cw_b_n b_n vss {wload}
Cw_extra extra vss {wload}
Cw_extra_a extra_a vss {wload}
Cw_extra_b extra_b vss {wload}
Cw_extra_latch extra_latch vss {wload}
Cw_extra_latch_a extra_latch_a vss {wload}
Cw_prescaled prescaled vss {wload}
Cw_q1 q1 vss {wload}
Cw_q1_n q1_n vss {wload}
Cw_q1_charge q1_charge vss {wload}
Cw_q1_charge_a q1_charge_a vss {wload}
Cw_q1_supply q1_supply vss {wload}
Cw_q1_drive_a q1_drive_a vss {wload}
Cw_q1_latch q1_latch vss {wload}
Cw_q1_latch_a q1_latch_a vss {wload}
Cw_q1_latch_b q1_latch_b vss {wload}
Cw_q2 q2 vss {wload}
Cw_q2_charge q2_charge vss {wload}
Cw_q2_charge_a q2_charge_a vss {wload}
Cw_q2_supply q2_supply vss {wload}
Cw_q2_drive_a q2_drive_a vss {wload}
Cw_q2_latch q2_latch vss {wload}
Cw_q2_latch_a q2_latch_a vss {wload}
Cw_q2_latch_b q2_latch_b vss {wload}
Cw_sample_n sample_n vss {wload}
Cw_swallow_a swallow_a vss {wload}
Cw_swallow_c swallow_c vss {wload}
Cw_swallow_d swallow_d vss {wload}
Cw_swallow_e swallow_e vss {wload}
Cw_swallow_f swallow_f vss {wload}
Cw_swallow_g swallow_g vss {wload}
Cw_swallow_h swallow_h vss {wload}
Cw_swallow_n swallow_n vss {wload}
Cw_t t vss {wload}
Cw_t_charge t_charge vss {wload}
Cw_t_charge_a t_charge_a vss {wload}
Cw_t_drive_a t_drive_a vss {wload}
Cw_t_latch t_latch vss {wload}
Cw_t_latch_a t_latch_a vss {wload}
Cw_t_n t_n vss {wload}
.ends div
