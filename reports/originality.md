# Originality: XOR against the kit's cells

Layers diff, poly, li1, met1; each pair aligned at the origins and at the right boundaries; the figure is XOR area / union area (0 = equal). Regenerate: `.venv/bin/python -m latchshift.originality`.

- sky130_fd_sc_hd: 446 cells compared (sky130_fd_sc_hd.gds)
- sky130_fd_sc_hdll: no GDS on this machine (not compared)
- sky130_fd_sc_hs: 390 cells compared (sky130_fd_sc_hs.gds)

| our cell | nearest kit cell | XOR / union |
|---|---|---|
| lsc_buf_1 | sky130_fd_sc_hs: sky130_fd_sc_hs__clkinv_1 | 0.423 |
| lsc_buf_2 | sky130_fd_sc_hs: sky130_fd_sc_hs__clkinv_2 | 0.445 |
| lsc_buf_4 | sky130_fd_sc_hs: sky130_fd_sc_hs__o21bai_1 | 0.422 |
| lsc_bufl_1 | sky130_fd_sc_hs: sky130_fd_sc_hs__clkinv_1 | 0.426 |
| lsc_bufl_2 | sky130_fd_sc_hs: sky130_fd_sc_hs__clkbuf_2 | 0.453 |
| lsc_bufl_4 | sky130_fd_sc_hs: sky130_fd_sc_hs__o21bai_1 | 0.434 |
| lsc_fill_1 | sky130_fd_sc_hs: sky130_fd_sc_hs__fill_1 | 0.015 |
| lsc_fill_2 | sky130_fd_sc_hs: sky130_fd_sc_hs__fill_2 | 0.015 |
| lsc_fill_4 | sky130_fd_sc_hs: sky130_fd_sc_hs__fill_4 | 0.015 |
| lsc_fill_8 | sky130_fd_sc_hs: sky130_fd_sc_hs__fill_8 | 0.015 |
| lsc_inv_1 | sky130_fd_sc_hs: sky130_fd_sc_hs__inv_1 | 0.412 |
| lsc_inv_2 | sky130_fd_sc_hs: sky130_fd_sc_hs__inv_2 | 0.427 |
| lsc_inv_4 | sky130_fd_sc_hs: sky130_fd_sc_hs__a22oi_1 | 0.415 |
| lsc_invl_1 | sky130_fd_sc_hs: sky130_fd_sc_hs__inv_1 | 0.428 |
| lsc_invl_2 | sky130_fd_sc_hs: sky130_fd_sc_hs__inv_2 | 0.450 |
| lsc_invl_4 | sky130_fd_sc_hs: sky130_fd_sc_hs__a22oi_1 | 0.425 |
| lsc_tap | sky130_fd_sc_hs: sky130_fd_sc_hs__fill_2 | 0.160 |
| lsc_tiehi | sky130_fd_sc_hs: sky130_fd_sc_hs__inv_1 | 0.428 |
| lsc_tielo | sky130_fd_sc_hs: sky130_fd_sc_hs__inv_1 | 0.431 |
