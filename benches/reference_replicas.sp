* Copies of the reference's branch devices, for benches on the extracted bias
* The extracted cell has renumbered devices, so a bench reads a branch current from a copy
* outside the cell. Every terminal of a copy is driven by a controlled source from the cell's
* net, so the copies load nothing. Under mismatch a copy draws its own sample and reads the
* current of a device at the cell's voltages, not that of the cell's own device.
.subckt reference_replicas vdd vbp vbn rs fold mb start
evdd cvdd 0 vdd 0 1
evbp cvbp 0 vbp 0 1
evbn cvbn 0 vbn 0 1
ers crs 0 rs 0 1
efold cfold 0 fold 0 1
emb cmb 0 mb 0 1
estart cstart 0 start 0 1

* Sizes as in design/bias.sp (tests/test_replicas.py)
xpa cvbp cvbp cvdd cvdd sg13_lv_pmos w=8u l=10u ng=8
xpb cfold cvbp crs crs sg13_lv_pmos w=64u l=10u ng=64
xnb cmb cvbn 0 0 sg13_lv_nmos w=8u l=10u ng=8
xinject cvbn cstart cvdd cvdd sg13_lv_pmos w=0.15u l=10u
.ends reference_replicas
