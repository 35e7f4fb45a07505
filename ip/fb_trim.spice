.subckt fb_trim avdd avss vout fb trim5 trim4 trim3 trim2 trim1 trim0
* written by ip/gen_fb_trim.py, edit the generator

* quiet gate rail, two rc sections
* no dc flows into vq, so the long devices and the cmims only filter avdd; two poles near
* 200 khz take 25 db off at 1 mhz and leave a power-up tail of a few microseconds
XMQ1 vq1 avss avdd avdd sg13_hv_pmos w=0.5u l=10.0u
XCQ1 vq1 avss cap_cmim w=40.0u l=40.0u
* wells of xmq2 on avdd with xmq1's; their capacitance passes avdd onto vq again above
* about 2 mhz, at about -36 db
XMQ2_0 vq1_1 avss vq1 avdd sg13_hv_pmos w=0.3u l=15.0u
XMQ2_1 vq avss vq1_1 avdd sg13_hv_pmos w=0.3u l=15.0u
XCQ2 vq avss cap_cmim w=13.0u l=13.0u
* diodes lift both nodes to a threshold below avdd at power-up, then sit at zero bias
XMQD1 vq1 vq1 avdd avdd sg13_hv_pmos w=0.5u l=0.5u
XMQD2 vq vq avdd avdd sg13_hv_pmos w=0.5u l=0.5u

* gate drivers, both polarities from vq
XMIP0 sel0_b trim0 vq vq sg13_hv_pmos w=0.5u l=0.5u
XMIN0 sel0_b trim0 avss avss sg13_hv_nmos w=0.5u l=0.5u
XMBP0 sel0 sel0_b vq vq sg13_hv_pmos w=0.5u l=0.5u
XMBN0 sel0 sel0_b avss avss sg13_hv_nmos w=0.5u l=0.5u
XMIP1 sel1_b trim1 vq vq sg13_hv_pmos w=0.5u l=0.5u
XMIN1 sel1_b trim1 avss avss sg13_hv_nmos w=0.5u l=0.5u
XMBP1 sel1 sel1_b vq vq sg13_hv_pmos w=0.5u l=0.5u
XMBN1 sel1 sel1_b avss avss sg13_hv_nmos w=0.5u l=0.5u
XMIP2 sel2_b trim2 vq vq sg13_hv_pmos w=0.5u l=0.5u
XMIN2 sel2_b trim2 avss avss sg13_hv_nmos w=0.5u l=0.5u
XMBP2 sel2 sel2_b vq vq sg13_hv_pmos w=0.5u l=0.5u
XMBN2 sel2 sel2_b avss avss sg13_hv_nmos w=0.5u l=0.5u
XMIP3 sel3_b trim3 vq vq sg13_hv_pmos w=0.5u l=0.5u
XMIN3 sel3_b trim3 avss avss sg13_hv_nmos w=0.5u l=0.5u
XMBP3 sel3 sel3_b vq vq sg13_hv_pmos w=0.5u l=0.5u
XMBN3 sel3 sel3_b avss avss sg13_hv_nmos w=0.5u l=0.5u
XMIP4 sel4_b trim4 vq vq sg13_hv_pmos w=0.5u l=0.5u
XMIN4 sel4_b trim4 avss avss sg13_hv_nmos w=0.5u l=0.5u
XMBP4 sel4 sel4_b vq vq sg13_hv_pmos w=0.5u l=0.5u
XMBN4 sel4 sel4_b avss avss sg13_hv_nmos w=0.5u l=0.5u
XMIP5 sel5_b trim5 vq vq sg13_hv_pmos w=0.5u l=0.5u
XMIN5 sel5_b trim5 avss avss sg13_hv_nmos w=0.5u l=0.5u
XMBP5 sel5 sel5_b vq vq sg13_hv_pmos w=0.5u l=0.5u
XMBN5 sel5 sel5_b avss avss sg13_hv_nmos w=0.5u l=0.5u

* string top, vout to tap0
XRT0 vout st1 avss rppd w=4u l=0.5u
XRT1 st1 st2 avss rppd w=4u l=0.5u
XRT2 st2 st3 avss rppd w=4u l=0.5u
XRT3 st3 st4 avss rppd w=4u l=0.5u
XRT4 st4 st5 avss rppd w=4u l=0.5u
XRT5 st5 st6 avss rppd w=4u l=0.5u
XRT6 st6 st7 avss rppd w=4u l=0.5u
XRT7 st7 st8 avss rppd w=4u l=0.5u
XRT8 st8 st9 avss rppd w=4u l=0.5u
XRT9 st9 st10 avss rppd w=4u l=0.5u
XRT10 st10 st11 avss rppd w=4u l=0.5u
XRT11 st11 st12 avss rppd w=4u l=0.5u
XRT12 st12 st13 avss rppd w=4u l=0.5u
XRT13 st13 st14 avss rppd w=4u l=0.5u
XRT14 st14 st15 avss rppd w=4u l=0.5u
XRT15 st15 st16 avss rppd w=4u l=0.5u
XRT16 st16 st17 avss rppd w=4u l=0.5u
XRT17 st17 st18 avss rppd w=4u l=0.5u
XRT18 st18 st19 avss rppd w=4u l=0.5u
XRT19 st19 st20 avss rppd w=4u l=0.5u
XRT20 st20 st21 avss rppd w=4u l=0.5u
XRT21 st21 st22 avss rppd w=4u l=0.5u
XRT22 st22 st23 avss rppd w=4u l=0.5u
XRT23 st23 st24 avss rppd w=4u l=0.5u
XRT24 st24 st25 avss rppd w=4u l=0.5u
XRT25 st25 st26 avss rppd w=4u l=0.5u
XRT26 st26 st27 avss rppd w=4u l=0.5u
XRT27 st27 st28 avss rppd w=4u l=0.5u
XRT28 st28 st29 avss rppd w=4u l=0.5u
XRT29 st29 st30 avss rppd w=4u l=0.5u
XRT30 st30 st31 avss rppd w=4u l=0.5u
XRT31 st31 st32 avss rppd w=4u l=0.5u
XRT32 st32 st33 avss rppd w=4u l=0.5u
XRT33 st33 st34 avss rppd w=4u l=0.5u
XRT34 st34 st35 avss rppd w=4u l=0.5u
XRT35 st35 st36 avss rppd w=4u l=0.5u
XRT36 st36 st37 avss rppd w=4u l=0.5u
XRT37 st37 st38 avss rppd w=4u l=0.5u
XRT38 st38 st39 avss rppd w=4u l=0.5u
XRT39 st39 st40 avss rppd w=4u l=0.5u
XRT40 st40 st41 avss rppd w=4u l=0.5u
XRT41 st41 st42 avss rppd w=4u l=0.5u
XRT42 st42 st43 avss rppd w=4u l=0.5u
XRT43 st43 st44 avss rppd w=4u l=0.5u
XRT44 st44 st45 avss rppd w=4u l=0.5u
XRT45 st45 st46 avss rppd w=4u l=0.5u
XRT46 st46 st47 avss rppd w=4u l=0.5u
XRT47 st47 st48 avss rppd w=4u l=0.5u
XRT48 st48 st49 avss rppd w=4u l=0.5u
XRT49 st49 st50 avss rppd w=4u l=0.5u
XRT50 st50 st51 avss rppd w=4u l=0.5u
XRT51 st51 st52 avss rppd w=4u l=0.5u
XRT52 st52 st53 avss rppd w=4u l=0.5u
XRT53 st53 st54 avss rppd w=4u l=0.5u
XRT54 st54 st55 avss rppd w=4u l=0.5u
XRT55 st55 st56 avss rppd w=4u l=0.5u
XRT56 st56 st57 avss rppd w=4u l=0.5u
XRT57 st57 st58 avss rppd w=4u l=0.5u
XRT58 st58 st59 avss rppd w=4u l=0.5u
XRT59 st59 st60 avss rppd w=4u l=0.5u
XRT60 st60 st61 avss rppd w=4u l=0.5u
XRT61 st61 st62 avss rppd w=4u l=0.5u
XRT62 st62 st63 avss rppd w=4u l=0.5u
XRT63 st63 st64 avss rppd w=4u l=0.5u
XRT64 st64 st65 avss rppd w=4u l=0.5u
XRT65 st65 st66 avss rppd w=4u l=0.5u
XRT66 st66 st67 avss rppd w=4u l=0.5u
XRT67 st67 st68 avss rppd w=4u l=0.5u
XRT68 st68 tap0 avss rppd w=4u l=0.5u

* trim segments
XRS0 tap0 tap1 avss rppd w=29.535u l=0.5u
XRS1 tap1 tap2 avss rppd w=29.535u l=0.5u
XRS2 tap2 tap3 avss rppd w=29.535u l=0.5u
XRS3 tap3 tap4 avss rppd w=29.535u l=0.5u
XRS4 tap4 tap5 avss rppd w=29.535u l=0.5u
XRS5 tap5 tap6 avss rppd w=29.535u l=0.5u
XRS6 tap6 tap7 avss rppd w=29.535u l=0.5u
XRS7 tap7 tap8 avss rppd w=29.535u l=0.5u
XRS8 tap8 tap9 avss rppd w=29.535u l=0.5u
XRS9 tap9 tap10 avss rppd w=29.535u l=0.5u
XRS10 tap10 tap11 avss rppd w=29.535u l=0.5u
XRS11 tap11 tap12 avss rppd w=29.535u l=0.5u
XRS12 tap12 tap13 avss rppd w=29.535u l=0.5u
XRS13 tap13 tap14 avss rppd w=29.535u l=0.5u
XRS14 tap14 tap15 avss rppd w=29.535u l=0.5u
XRS15 tap15 tap16 avss rppd w=29.535u l=0.5u
XRS16 tap16 tap17 avss rppd w=29.535u l=0.5u
XRS17 tap17 tap18 avss rppd w=29.535u l=0.5u
XRS18 tap18 tap19 avss rppd w=29.535u l=0.5u
XRS19 tap19 tap20 avss rppd w=29.535u l=0.5u
XRS20 tap20 tap21 avss rppd w=29.535u l=0.5u
XRS21 tap21 tap22 avss rppd w=29.535u l=0.5u
XRS22 tap22 tap23 avss rppd w=29.535u l=0.5u
XRS23 tap23 tap24 avss rppd w=29.535u l=0.5u
XRS24 tap24 tap25 avss rppd w=29.535u l=0.5u
XRS25 tap25 tap26 avss rppd w=29.535u l=0.5u
XRS26 tap26 tap27 avss rppd w=29.535u l=0.5u
XRS27 tap27 tap28 avss rppd w=29.535u l=0.5u
XRS28 tap28 tap29 avss rppd w=29.535u l=0.5u
XRS29 tap29 tap30 avss rppd w=29.535u l=0.5u
XRS30 tap30 tap31 avss rppd w=29.535u l=0.5u
XRS31 tap31 tap32 avss rppd w=29.535u l=0.5u
XRS32 tap32 tap33 avss rppd w=29.535u l=0.5u
XRS33 tap33 tap34 avss rppd w=29.535u l=0.5u
XRS34 tap34 tap35 avss rppd w=29.535u l=0.5u
XRS35 tap35 tap36 avss rppd w=29.535u l=0.5u
XRS36 tap36 tap37 avss rppd w=29.535u l=0.5u
XRS37 tap37 tap38 avss rppd w=29.535u l=0.5u
XRS38 tap38 tap39 avss rppd w=29.535u l=0.5u
XRS39 tap39 tap40 avss rppd w=29.535u l=0.5u
XRS40 tap40 tap41 avss rppd w=29.535u l=0.5u
XRS41 tap41 tap42 avss rppd w=29.535u l=0.5u
XRS42 tap42 tap43 avss rppd w=29.535u l=0.5u
XRS43 tap43 tap44 avss rppd w=29.535u l=0.5u
XRS44 tap44 tap45 avss rppd w=29.535u l=0.5u
XRS45 tap45 tap46 avss rppd w=29.535u l=0.5u
XRS46 tap46 tap47 avss rppd w=29.535u l=0.5u
XRS47 tap47 tap48 avss rppd w=29.535u l=0.5u
XRS48 tap48 tap49 avss rppd w=29.535u l=0.5u
XRS49 tap49 tap50 avss rppd w=29.535u l=0.5u
XRS50 tap50 tap51 avss rppd w=29.535u l=0.5u
XRS51 tap51 tap52 avss rppd w=29.535u l=0.5u
XRS52 tap52 tap53 avss rppd w=29.535u l=0.5u
XRS53 tap53 tap54 avss rppd w=29.535u l=0.5u
XRS54 tap54 tap55 avss rppd w=29.535u l=0.5u
XRS55 tap55 tap56 avss rppd w=29.535u l=0.5u
XRS56 tap56 tap57 avss rppd w=29.535u l=0.5u
XRS57 tap57 tap58 avss rppd w=29.535u l=0.5u
XRS58 tap58 tap59 avss rppd w=29.535u l=0.5u
XRS59 tap59 tap60 avss rppd w=29.535u l=0.5u
XRS60 tap60 tap61 avss rppd w=29.535u l=0.5u
XRS61 tap61 tap62 avss rppd w=29.535u l=0.5u
XRS62 tap62 tap63 avss rppd w=29.535u l=0.5u

* string bottom, tap63 to avss
XRB0 tap63 sb1 avss rppd w=4.015u l=0.5u
XRB1 sb1 sb2 avss rppd w=4.015u l=0.5u
XRB2 sb2 sb3 avss rppd w=4.015u l=0.5u
XRB3 sb3 sb4 avss rppd w=4.015u l=0.5u
XRB4 sb4 sb5 avss rppd w=4.015u l=0.5u
XRB5 sb5 sb6 avss rppd w=4.015u l=0.5u
XRB6 sb6 sb7 avss rppd w=4.015u l=0.5u
XRB7 sb7 sb8 avss rppd w=4.015u l=0.5u
XRB8 sb8 sb9 avss rppd w=4.015u l=0.5u
XRB9 sb9 sb10 avss rppd w=4.015u l=0.5u
XRB10 sb10 sb11 avss rppd w=4.015u l=0.5u
XRB11 sb11 sb12 avss rppd w=4.015u l=0.5u
XRB12 sb12 sb13 avss rppd w=4.015u l=0.5u
XRB13 sb13 sb14 avss rppd w=4.015u l=0.5u
XRB14 sb14 sb15 avss rppd w=4.015u l=0.5u
XRB15 sb15 sb16 avss rppd w=4.015u l=0.5u
XRB16 sb16 sb17 avss rppd w=4.015u l=0.5u
XRB17 sb17 sb18 avss rppd w=4.015u l=0.5u
XRB18 sb18 sb19 avss rppd w=4.015u l=0.5u
XRB19 sb19 sb20 avss rppd w=4.015u l=0.5u
XRB20 sb20 sb21 avss rppd w=4.015u l=0.5u
XRB21 sb21 sb22 avss rppd w=4.015u l=0.5u
XRB22 sb22 sb23 avss rppd w=4.015u l=0.5u
XRB23 sb23 sb24 avss rppd w=4.015u l=0.5u
XRB24 sb24 sb25 avss rppd w=4.015u l=0.5u
XRB25 sb25 sb26 avss rppd w=4.015u l=0.5u
XRB26 sb26 sb27 avss rppd w=4.015u l=0.5u
XRB27 sb27 sb28 avss rppd w=4.015u l=0.5u
XRB28 sb28 sb29 avss rppd w=4.015u l=0.5u
XRB29 sb29 sb30 avss rppd w=4.015u l=0.5u
XRB30 sb30 sb31 avss rppd w=4.015u l=0.5u
XRB31 sb31 sb32 avss rppd w=4.015u l=0.5u
XRB32 sb32 sb33 avss rppd w=4.015u l=0.5u
XRB33 sb33 sb34 avss rppd w=4.015u l=0.5u
XRB34 sb34 sb35 avss rppd w=4.015u l=0.5u
XRB35 sb35 sb36 avss rppd w=4.015u l=0.5u
XRB36 sb36 sb37 avss rppd w=4.015u l=0.5u
XRB37 sb37 sb38 avss rppd w=4.015u l=0.5u
XRB38 sb38 sb39 avss rppd w=4.015u l=0.5u
XRB39 sb39 sb40 avss rppd w=4.015u l=0.5u
XRB40 sb40 sb41 avss rppd w=4.015u l=0.5u
XRB41 sb41 sb42 avss rppd w=4.015u l=0.5u
XRB42 sb42 sb43 avss rppd w=4.015u l=0.5u
XRB43 sb43 sb44 avss rppd w=4.015u l=0.5u
XRB44 sb44 sb45 avss rppd w=4.015u l=0.5u
XRB45 sb45 sb46 avss rppd w=4.015u l=0.5u
XRB46 sb46 sb47 avss rppd w=4.015u l=0.5u
XRB47 sb47 sb48 avss rppd w=4.015u l=0.5u
XRB48 sb48 sb49 avss rppd w=4.015u l=0.5u
XRB49 sb49 sb50 avss rppd w=4.015u l=0.5u
XRB50 sb50 sb51 avss rppd w=4.015u l=0.5u
XRB51 sb51 sb52 avss rppd w=4.015u l=0.5u
XRB52 sb52 sb53 avss rppd w=4.015u l=0.5u
XRB53 sb53 sb54 avss rppd w=4.015u l=0.5u
XRB54 sb54 sb55 avss rppd w=4.015u l=0.5u
XRB55 sb55 sb56 avss rppd w=4.015u l=0.5u
XRB56 sb56 sb57 avss rppd w=4.015u l=0.5u
XRB57 sb57 sb58 avss rppd w=4.015u l=0.5u
XRB58 sb58 sb59 avss rppd w=4.015u l=0.5u
XRB59 sb59 sb60 avss rppd w=4.015u l=0.5u
XRB60 sb60 sb61 avss rppd w=4.015u l=0.5u
XRB61 sb61 sb62 avss rppd w=4.015u l=0.5u
XRB62 sb62 sb63 avss rppd w=4.015u l=0.5u
XRB63 sb63 sb64 avss rppd w=4.015u l=0.5u
XRB64 sb64 sb65 avss rppd w=4.015u l=0.5u
XRB65 sb65 sb66 avss rppd w=4.015u l=0.5u
XRB66 sb66 sb67 avss rppd w=4.015u l=0.5u
XRB67 sb67 sb68 avss rppd w=4.015u l=0.5u
XRB68 sb68 sb69 avss rppd w=4.015u l=0.5u
XRB69 sb69 sb70 avss rppd w=4.015u l=0.5u
XRB70 sb70 sb71 avss rppd w=4.015u l=0.5u
XRB71 sb71 sb72 avss rppd w=4.015u l=0.5u
XRB72 sb72 sb73 avss rppd w=4.015u l=0.5u
XRB73 sb73 sb74 avss rppd w=4.015u l=0.5u
XRB74 sb74 sb75 avss rppd w=4.015u l=0.5u
XRB75 sb75 sb76 avss rppd w=4.015u l=0.5u
XRB76 sb76 sb77 avss rppd w=4.015u l=0.5u
XRB77 sb77 sb78 avss rppd w=4.015u l=0.5u
XRB78 sb78 sb79 avss rppd w=4.015u l=0.5u
XRB79 sb79 sb80 avss rppd w=4.015u l=0.5u
XRB80 sb80 sb81 avss rppd w=4.015u l=0.5u
XRB81 sb81 sb82 avss rppd w=4.015u l=0.5u
XRB82 sb82 sb83 avss rppd w=4.015u l=0.5u
XRB83 sb83 sb84 avss rppd w=4.015u l=0.5u
XRB84 sb84 sb85 avss rppd w=4.015u l=0.5u
XRB85 sb85 sb86 avss rppd w=4.015u l=0.5u
XRB86 sb86 sb87 avss rppd w=4.015u l=0.5u
XRB87 sb87 sb88 avss rppd w=4.015u l=0.5u
XRB88 sb88 sb89 avss rppd w=4.015u l=0.5u
XRB89 sb89 sb90 avss rppd w=4.015u l=0.5u
XRB90 sb90 sb91 avss rppd w=4.015u l=0.5u
XRB91 sb91 sb92 avss rppd w=4.015u l=0.5u
XRB92 sb92 sb93 avss rppd w=4.015u l=0.5u
XRB93 sb93 sb94 avss rppd w=4.015u l=0.5u
XRB94 sb94 sb95 avss rppd w=4.015u l=0.5u
XRB95 sb95 sb96 avss rppd w=4.015u l=0.5u
XRB96 sb96 sb97 avss rppd w=4.015u l=0.5u
XRB97 sb97 sb98 avss rppd w=4.015u l=0.5u
XRB98 sb98 sb99 avss rppd w=4.015u l=0.5u
XRB99 sb99 sb100 avss rppd w=4.015u l=0.5u
XRB100 sb100 sb101 avss rppd w=4.015u l=0.5u
XRB101 sb101 sb102 avss rppd w=4.015u l=0.5u
XRB102 sb102 sb103 avss rppd w=4.015u l=0.5u
XRB103 sb103 sb104 avss rppd w=4.015u l=0.5u
XRB104 sb104 sb105 avss rppd w=4.015u l=0.5u
XRB105 sb105 sb106 avss rppd w=4.015u l=0.5u
XRB106 sb106 sb107 avss rppd w=4.015u l=0.5u
XRB107 sb107 sb108 avss rppd w=4.015u l=0.5u
XRB108 sb108 sb109 avss rppd w=4.015u l=0.5u
XRB109 sb109 sb110 avss rppd w=4.015u l=0.5u
XRB110 sb110 sb111 avss rppd w=4.015u l=0.5u
XRB111 sb111 sb112 avss rppd w=4.015u l=0.5u
XRB112 sb112 sb113 avss rppd w=4.015u l=0.5u
XRB113 sb113 sb114 avss rppd w=4.015u l=0.5u
XRB114 sb114 sb115 avss rppd w=4.015u l=0.5u
XRB115 sb115 sb116 avss rppd w=4.015u l=0.5u
XRB116 sb116 sb117 avss rppd w=4.015u l=0.5u
XRB117 sb117 sb118 avss rppd w=4.015u l=0.5u
XRB118 sb118 sb119 avss rppd w=4.015u l=0.5u
XRB119 sb119 sb120 avss rppd w=4.015u l=0.5u
XRB120 sb120 sb121 avss rppd w=4.015u l=0.5u
XRB121 sb121 sb122 avss rppd w=4.015u l=0.5u
XRB122 sb122 sb123 avss rppd w=4.015u l=0.5u
XRB123 sb123 sb124 avss rppd w=4.015u l=0.5u
XRB124 sb124 sb125 avss rppd w=4.015u l=0.5u
XRB125 sb125 sb126 avss rppd w=4.015u l=0.5u
XRB126 sb126 sb127 avss rppd w=4.015u l=0.5u
XRB127 sb127 sb128 avss rppd w=4.015u l=0.5u
XRB128 sb128 sb129 avss rppd w=4.015u l=0.5u
XRB129 sb129 sb130 avss rppd w=4.015u l=0.5u
XRB130 sb130 sb131 avss rppd w=4.015u l=0.5u
XRB131 sb131 sb132 avss rppd w=4.015u l=0.5u
XRB132 sb132 sb133 avss rppd w=4.015u l=0.5u
XRB133 sb133 sb134 avss rppd w=4.015u l=0.5u
XRB134 sb134 sb135 avss rppd w=4.015u l=0.5u
XRB135 sb135 sb136 avss rppd w=4.015u l=0.5u
XRB136 sb136 sb137 avss rppd w=4.015u l=0.5u
XRB137 sb137 sb138 avss rppd w=4.015u l=0.5u
XRB138 sb138 sb139 avss rppd w=4.015u l=0.5u
XRB139 sb139 sb140 avss rppd w=4.015u l=0.5u
XRB140 sb140 sb141 avss rppd w=4.015u l=0.5u
XRB141 sb141 sb142 avss rppd w=4.015u l=0.5u
XRB142 sb142 avss avss rppd w=4.015u l=0.5u

* tree level 1, trim0
XM1_0 n1_0 sel0_b tap0 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_1 n1_0 sel0 tap1 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_2 n1_1 sel0_b tap2 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_3 n1_1 sel0 tap3 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_4 n1_2 sel0_b tap4 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_5 n1_2 sel0 tap5 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_6 n1_3 sel0_b tap6 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_7 n1_3 sel0 tap7 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_8 n1_4 sel0_b tap8 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_9 n1_4 sel0 tap9 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_10 n1_5 sel0_b tap10 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_11 n1_5 sel0 tap11 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_12 n1_6 sel0_b tap12 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_13 n1_6 sel0 tap13 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_14 n1_7 sel0_b tap14 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_15 n1_7 sel0 tap15 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_16 n1_8 sel0_b tap16 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_17 n1_8 sel0 tap17 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_18 n1_9 sel0_b tap18 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_19 n1_9 sel0 tap19 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_20 n1_10 sel0_b tap20 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_21 n1_10 sel0 tap21 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_22 n1_11 sel0_b tap22 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_23 n1_11 sel0 tap23 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_24 n1_12 sel0_b tap24 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_25 n1_12 sel0 tap25 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_26 n1_13 sel0_b tap26 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_27 n1_13 sel0 tap27 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_28 n1_14 sel0_b tap28 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_29 n1_14 sel0 tap29 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_30 n1_15 sel0_b tap30 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_31 n1_15 sel0 tap31 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_32 n1_16 sel0_b tap32 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_33 n1_16 sel0 tap33 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_34 n1_17 sel0_b tap34 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_35 n1_17 sel0 tap35 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_36 n1_18 sel0_b tap36 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_37 n1_18 sel0 tap37 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_38 n1_19 sel0_b tap38 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_39 n1_19 sel0 tap39 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_40 n1_20 sel0_b tap40 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_41 n1_20 sel0 tap41 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_42 n1_21 sel0_b tap42 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_43 n1_21 sel0 tap43 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_44 n1_22 sel0_b tap44 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_45 n1_22 sel0 tap45 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_46 n1_23 sel0_b tap46 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_47 n1_23 sel0 tap47 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_48 n1_24 sel0_b tap48 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_49 n1_24 sel0 tap49 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_50 n1_25 sel0_b tap50 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_51 n1_25 sel0 tap51 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_52 n1_26 sel0_b tap52 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_53 n1_26 sel0 tap53 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_54 n1_27 sel0_b tap54 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_55 n1_27 sel0 tap55 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_56 n1_28 sel0_b tap56 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_57 n1_28 sel0 tap57 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_58 n1_29 sel0_b tap58 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_59 n1_29 sel0 tap59 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_60 n1_30 sel0_b tap60 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_61 n1_30 sel0 tap61 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_62 n1_31 sel0_b tap62 avss sg13_hv_nmos w=2.0u l=0.45u ng=1
XM1_63 n1_31 sel0 tap63 avss sg13_hv_nmos w=2.0u l=0.45u ng=1

* tree level 2, trim1
XM2_0 n2_0 sel1_b n1_0 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_1 n2_0 sel1 n1_1 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_2 n2_1 sel1_b n1_2 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_3 n2_1 sel1 n1_3 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_4 n2_2 sel1_b n1_4 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_5 n2_2 sel1 n1_5 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_6 n2_3 sel1_b n1_6 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_7 n2_3 sel1 n1_7 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_8 n2_4 sel1_b n1_8 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_9 n2_4 sel1 n1_9 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_10 n2_5 sel1_b n1_10 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_11 n2_5 sel1 n1_11 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_12 n2_6 sel1_b n1_12 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_13 n2_6 sel1 n1_13 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_14 n2_7 sel1_b n1_14 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_15 n2_7 sel1 n1_15 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_16 n2_8 sel1_b n1_16 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_17 n2_8 sel1 n1_17 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_18 n2_9 sel1_b n1_18 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_19 n2_9 sel1 n1_19 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_20 n2_10 sel1_b n1_20 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_21 n2_10 sel1 n1_21 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_22 n2_11 sel1_b n1_22 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_23 n2_11 sel1 n1_23 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_24 n2_12 sel1_b n1_24 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_25 n2_12 sel1 n1_25 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_26 n2_13 sel1_b n1_26 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_27 n2_13 sel1 n1_27 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_28 n2_14 sel1_b n1_28 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_29 n2_14 sel1 n1_29 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_30 n2_15 sel1_b n1_30 avss sg13_hv_nmos w=2.9u l=0.45u ng=1
XM2_31 n2_15 sel1 n1_31 avss sg13_hv_nmos w=2.9u l=0.45u ng=1

* tree level 3, trim2
XM3_0 n3_0 sel2_b n2_0 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_1 n3_0 sel2 n2_1 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_2 n3_1 sel2_b n2_2 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_3 n3_1 sel2 n2_3 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_4 n3_2 sel2_b n2_4 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_5 n3_2 sel2 n2_5 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_6 n3_3 sel2_b n2_6 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_7 n3_3 sel2 n2_7 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_8 n3_4 sel2_b n2_8 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_9 n3_4 sel2 n2_9 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_10 n3_5 sel2_b n2_10 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_11 n3_5 sel2 n2_11 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_12 n3_6 sel2_b n2_12 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_13 n3_6 sel2 n2_13 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_14 n3_7 sel2_b n2_14 avss sg13_hv_nmos w=4.0u l=0.45u ng=2
XM3_15 n3_7 sel2 n2_15 avss sg13_hv_nmos w=4.0u l=0.45u ng=2

* tree level 4, trim3
XM4_0 n4_0 sel3_b n3_0 avss sg13_hv_nmos w=5.3u l=0.45u ng=2
XM4_1 n4_0 sel3 n3_1 avss sg13_hv_nmos w=5.3u l=0.45u ng=2
XM4_2 n4_1 sel3_b n3_2 avss sg13_hv_nmos w=5.3u l=0.45u ng=2
XM4_3 n4_1 sel3 n3_3 avss sg13_hv_nmos w=5.3u l=0.45u ng=2
XM4_4 n4_2 sel3_b n3_4 avss sg13_hv_nmos w=5.3u l=0.45u ng=2
XM4_5 n4_2 sel3 n3_5 avss sg13_hv_nmos w=5.3u l=0.45u ng=2
XM4_6 n4_3 sel3_b n3_6 avss sg13_hv_nmos w=5.3u l=0.45u ng=2
XM4_7 n4_3 sel3 n3_7 avss sg13_hv_nmos w=5.3u l=0.45u ng=2

* tree level 5, trim4
XM5_0 n5_0 sel4_b n4_0 avss sg13_hv_nmos w=6.0u l=0.45u ng=2
XM5_1 n5_0 sel4 n4_1 avss sg13_hv_nmos w=6.0u l=0.45u ng=2
XM5_2 n5_1 sel4_b n4_2 avss sg13_hv_nmos w=6.0u l=0.45u ng=2
XM5_3 n5_1 sel4 n4_3 avss sg13_hv_nmos w=6.0u l=0.45u ng=2

* tree level 6, trim5
XM6_0 fb sel5_b n5_0 avss sg13_hv_nmos w=8.4u l=0.45u ng=2
XM6_1 fb sel5 n5_1 avss sg13_hv_nmos w=8.4u l=0.45u ng=2
.ends fb_trim
