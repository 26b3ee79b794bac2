* The behavioural model with the fitted parameters, which the scripts give as .param lines
.model sucre_fit sucre g0={g0} h={h} tx_rs={tx_rs} tx_k={tx_k} tx_vt={tx_vt} v_boot={v_boot}
+ c_off={c_off} r_shunt={r_shunt} c_out={c_out}
