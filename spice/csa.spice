.subckt csa in y vdd vss ib pz

* input pair and fold
* every finger is 10 um wide or narrower and ratioed devices use equal fingers, because the kit's
* models change current density with finger width and fail outright on pmos fingers above 10 um.
xinput in_drain in vss vss sg13_lv_nmos w=2000u l=0.13u ng=200 as=383p ad=380p ps=2097u pd=2076u  $ 2.3 mA, minimum l for the highest vgs, v_in 0.38 to 0.49 V
xincasc fold bias_incasc in_drain vss sg13_lv_nmos w=1000u l=0.13u ng=100 as=193p ad=190p ps=1059u pd=1038u  $ the input ro is only 200 ohm
xrfold vdd fold_src vss rppd w=40u l=15.14u  $ 0.25 V drop, 1/260 of rref
xfold fold bias_fold fold_src vdd sg13_lv_pmos w=2600u l=0.3u ng=260 as=497p ad=494p ps=2719u pd=2699u  $ 260 x ib
xpcasc x bias_pcasc fold fold sg13_lv_pmos w=400u l=0.3u ng=40 as=79p ad=76p ps=435.8u pd=415.2u  $ 0.29 mA, own well
xncasc x bias_ncasc sink_mid vss sg13_lv_nmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xsink sink_mid bias_sink vss vss sg13_lv_nmos w=1200u l=4u ng=120 as=231p ad=228p ps=1266u pd=1246u  $ 30 x nref_sink, vdsat 0.11 to 0.15 V

* feedback
* the stability bench injects current into node x by its hierarchical name, so keep that name.
xcf x in cap_cmim w=22.3u l=22.3u  $ 0.75 pF

* rf and pole-zero
* rf is eight 9 um units in series and the pole-zero device is one unit on the same gate. both are
* driven from rf_drive, and a triode device's conductance at its driven end depends on that end and
* the gate only, so the pole-zero current follows the rf current at every corner whatever the level
* of node d. one 70 um device would hide the channel's delay in its quasi-static model.
xrf1 rf_drive bias_rf rf1 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrf2 rf1 bias_rf rf2 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrf3 rf2 bias_rf rf3 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrf4 rf3 bias_rf rf4 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrf5 rf4 bias_rf rf5 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrf6 rf5 bias_rf rf6 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrf7 rf6 bias_rf rf7 vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrf8 rf7 bias_rf in vss sg13_lv_nmos w=0.15u l=9u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 9 to 12 Mohm at vds = 0
xpz rf_drive bias_rf pz vss sg13_lv_nmos w=0.15u l=11u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ least tail for cd = 8 cf and a follower gain of 0.96, with rf's channel delay

* level shift
* the rf loop holds rf_drive at v_in, so x rests a follower vsg below y. that vsg follows v_in over
* corners, which keeps x at 0.41 to 0.45 V while v_in spans 0.31 to 0.49 V, and the 150 mV step
* at 100 fC stays clear of the sink at fast, hot, low supply.
xrshift y rf_drive vss rppd w=0.5u l=69u  $ 0.35 V at 10 uA
xshift_sink rf_drive bias_sink vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* start-up pre-charge
* while rf_drive sits above v_in the follower xprecharge drives in to the replica level at vin_ref.
* in normal operation rf_drive never rises above v_in, so start_gate stays at vss and the follower is off.
xdetect start_det rf_drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one narrow input finger, trips some tens of mV above v_in
xdetect_load start_det bias_follow vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xlevel_src start_src bias_follow vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xlevel_on start_gate start_det start_src vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlevel_off start_gate start_det vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlevel start_gate start_gate vin_ref vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xprecharge vdd start_gate in vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cd driver
* xshunt takes all of xfollow_src's current beyond the 60 uA of xfollow, so the local loop holds
* y to about 16 ohm at low frequency and 35 ohm at 25 MHz, where a plain follower gives 150 ohm.
xfollow_src y bias_follow vdd vdd sg13_lv_pmos w=1600u l=1u ng=160 as=307p ad=304p ps=1681u pd=1661u  $ 0.25 mA
xfollow follow_drain x y y sg13_lv_pmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u  $ weak inversion, own well
xfollow_sink follow_drain bias_sink vss vss sg13_lv_nmos w=240u l=4u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u  $ 6 x nref_sink
xshunt y follow_drain vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ low vgs keeps xfollow saturated at the 100 fC peak
xcomp follow_drain y cap_cmim w=24u l=24u  $ 0.87 pF; 0.39 pF left the driver loop 55 deg at tt and ss_cold

* reference and copies
xrref vdd ref_src vss rppd w=0.5u l=49.2u
xref ib ib ref_src vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ one fold finger
xrcopy1 vdd copy1_src vss rppd w=0.5u l=49.2u
xcopy1 nref ib copy1_src vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrcopy2 vdd copy2_src vss rppd w=0.5u l=49.2u
xcopy2 ncasc_ref ib copy2_src vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrcopy3 vdd copy3_src vss rppd w=0.5u l=49.2u
xcopy3 incasc_ref ib copy3_src vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrcopy4 vdd copy4_src vss rppd w=0.5u l=49.2u
xcopy4 vin_ref ib copy4_src vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrcopy5 vdd copy5_src vss rppd w=0.5u l=49.2u
xcopy5 nref_sink ib copy5_src vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* nmos references
xnref nref nref vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xnref_sink nref_sink nref_sink vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ own diode, so the sink filter does not pull nref at start-up
xnpull1 pcasc_ref nref vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xnpull2 pref nref vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xpref pref pref vdd vdd sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* cascode and replica bias
xrpcasc1 vdd pcasc_r vss rppd w=0.5u l=49.2u  $ same drop as rfold
xrpcasc2 pcasc_r pcasc_src vss rppd w=0.5u l=35u  $ fold vsd margin, 0.18 V
xpcasc_ref pcasc_ref pcasc_ref pcasc_src pcasc_src sg13_lv_pmos w=13.33u l=0.3u ng=2 as=4.532p ad=2.533p ps=28.02u pd=14.09u
xncasc_ref ncasc_ref ncasc_ref ncasc_src vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrncasc ncasc_src vss vss rppd w=0.5u l=30u  $ sink vds about 0.14 V
xincasc_ref incasc_ref incasc_ref incasc_src vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrincasc incasc_src vss vss rppd w=0.5u l=34u  $ input vds about 0.15 V
xvin_ref vin_ref vin_ref vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ one input finger
xrf_src rf_ref pref vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1.25 uA
xrf_ref rf_ref rf_ref vin_ref vss sg13_lv_nmos w=3u l=9u ng=20 as=0.615p ad=0.57p ps=11.5u pd=10.6u  $ 20 rf fingers at l/8, 60 nA each

* bias filters
* the gates of the fold, cascode and sink devices keep about 34 pF each. With a few pF the gates
* follow their drains through cgd above the filter corner and the gain at 1 MHz falls to about 75.
* resistors are sized for a corner below 100 kHz at ff, so ss_cold sits near 50 kHz.
* the large capacitors are square arrays of equal units, because one cap_cmim may hold at most
* 8 pF (PCell) and 5625 um2 of MIM (MIM.g).
xlpfold ib bias_fold vss rhigh w=0.5u l=18.4u
xcfold bias_fold vdd cap_cmim w=50u l=50u m=9
xlpsink nref_sink bias_sink vss rhigh w=0.5u l=12.3u
xcsink bias_sink vss cap_cmim w=50u l=50u m=9
xlppcasc pcasc_ref bias_pcasc vss rhigh w=0.5u l=21u
xcpcasc bias_pcasc vdd cap_cmim w=50u l=50u m=9
xlpncasc ncasc_ref bias_ncasc vss rhigh w=0.5u l=72.5u
xcncasc bias_ncasc vss cap_cmim w=40u l=40u m=4
xlpincasc incasc_ref bias_incasc vss rhigh w=0.5u l=21u
xcincasc bias_incasc vss cap_cmim w=50u l=50u m=9
xlprf rf_ref bias_rf vss rhigh w=0.5u l=184u
xcrf bias_rf vss cap_cmim w=51.6u l=51.6u
xlpfollow pref bias_follow vss rhigh w=0.5u l=43u
xcfollow bias_follow vdd cap_cmim w=60u l=60u

* ss_cold (ss, -20 C, 1.08 V): in 0.492, x 0.413, fold 0.677, y 0.885, sink_mid 0.137 V, 2.54 mA;
* xfollow_src has 0.195 V against a vdsat of 0.10 V

.ends csa
