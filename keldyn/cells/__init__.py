# Cell generators

from keldyn.cells import kd_dyn_buf_1, kd_dyn_inv_1, kd_dyn_mux2_1, kd_dyp_inv_1, kd_dyp_mux2_1

CELLS = {
    "kd_dyn_inv_1": kd_dyn_inv_1,
    "kd_dyn_buf_1": kd_dyn_buf_1,
    "kd_dyp_inv_1": kd_dyp_inv_1,
    "kd_dyn_mux2_1": kd_dyn_mux2_1,
    "kd_dyp_mux2_1": kd_dyp_mux2_1,
}
