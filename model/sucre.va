// SUCRE behavioural model: one channel, sides P and N
`include "disciplines.vams"
`include "constants.vams"

module sucre(txp, txn, pmutp, pmutn, rxp, rxn, mode, vss);
    inout txp, txn, pmutp, pmutn, rxp, rxn, mode, vss;
    electrical txp, txn, pmutp, pmutn, rxp, rxn, mode, vss;

    // receive switch: g = g0 - h v
    parameter real g0 = 60m from (0:inf);
    parameter real h = 10m;

    // transmit switch: r_tx = tx_rs + 1 / (tx_k (v_boot - tx_vt))
    parameter real tx_rs = 10 from [0:inf);
    parameter real tx_k = 40m from (0:inf);
    parameter real tx_vt = 0.8;
    parameter real v_boot = 4.5;

    // isolation network in transmit
    parameter real c_off = 4f from [0:inf);
    parameter real r_shunt = 10 from (0:inf);
    parameter real c_out = 0.3p from [0:inf);

    // mode input: receive below v_mode, transmit above, switching over about 4 w_mode
    parameter real v_mode = 0.9;
    parameter real w_mode = 0.05 from (0:inf);

    // conductance of every switch when off
    parameter real g_leak = 1p from [0:inf);

    real transmit, receive, r_tx, v_p, v_n, g_p, g_n;

    analog begin
        transmit = 0.5 * (1 + tanh((V(mode, vss) - v_mode) / w_mode));
        receive = 1 - transmit;

        r_tx = tx_rs + 1 / (tx_k * (v_boot - tx_vt));
        I(txp, pmutp) <+ (transmit / r_tx + g_leak) * V(txp, pmutp);
        I(txn, pmutn) <+ (transmit / r_tx + g_leak) * V(txn, pmutn);

        v_p = 0.5 * (V(pmutp, vss) + V(rxp, vss));
        v_n = 0.5 * (V(pmutn, vss) + V(rxn, vss));
        g_p = g0 - h * v_p;
        g_n = g0 - h * v_n;
        I(pmutp, rxp) <+ (receive * g_p + g_leak) * V(pmutp, rxp);
        I(pmutn, rxn) <+ (receive * g_n + g_leak) * V(pmutn, rxn);

        I(pmutp, rxp) <+ c_off * ddt(V(pmutp, rxp));
        I(pmutn, rxn) <+ c_off * ddt(V(pmutn, rxn));
        I(rxp, vss) <+ (transmit / r_shunt + g_leak) * V(rxp, vss);
        I(rxn, vss) <+ (transmit / r_shunt + g_leak) * V(rxn, vss);
        I(rxp, vss) <+ c_out * ddt(V(rxp, vss));
        I(rxn, vss) <+ c_out * ddt(V(rxn, vss));
    end
endmodule
