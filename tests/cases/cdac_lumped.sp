* cdac_array as one capacitor a group, with known loads for the linearity bench's tests

.subckt cdac_array topp topn p_msb p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_term n_msb n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_term vss

Cp_msb topp p_msb 2560f
Cp_b7 topp p_b7 1280f
Cp_b6 topp p_b6 640f
Cp_b5 topp p_b5 320f
Cp_b4 topp p_b4 160f
Cp_b3 topp p_b3 80f
Cp_b2 topp p_b2 40f
Cp_b1 topp p_b1 20f
Cp_b0 topp p_b0 10f
Cp_term topp p_term 10f

* N half with b3 one unit and a half heavy
Cn_msb topn n_msb 2560f
Cn_b7 topn n_b7 1280f
Cn_b6 topn n_b6 640f
Cn_b5 topn n_b5 320f
Cn_b4 topn n_b4 160f
Cn_b3 topn n_b3 95f
Cn_b2 topn n_b2 40f
Cn_b1 topn n_b1 20f
Cn_b0 topn n_b0 10f
Cn_term topn n_term 10f

* top-plate loads, one to the global ground as an extraction can write it
Cwp topp vss 11f
Cwn topn vss 12f
Cwg topn 0 2f
Cx topp topn 1f
Ccross topp n_b5 0.5f

* bottom-plate loads, which the top plates must not see
Cbp p_msb vss 130f
Cbn n_b7 vss 70f

.ends cdac_array
