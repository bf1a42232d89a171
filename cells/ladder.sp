* ==========================================================================
* ladder.sp  Reference ladder, thresholds, trim taps and vcm filter
* ==========================================================================

.subckt ladder vdd vss vrefh vrefl vcm t0 t1 t2 t3 t4 th_hi th_lo vtp vtn vcmf

* ---------------------------------------------------------------- upper coarse section
* Every segment is the same unit (about 312 Ohm, 3.125 mV at 10 uA), so the
* tap ratios hold over temperature and the res and cap corners.
XRu001    vrefh    vrefh_th_hi_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64  $ w=4 keeps the head resistance small, 0.9% sigma a unit
XRu002    vrefh_th_hi_1 vrefh_th_hi_2 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu003    vrefh_th_hi_2 vrefh_th_hi_3 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu004    vrefh_th_hi_3 vrefh_th_hi_4 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu005    vrefh_th_hi_4 vrefh_th_hi_5 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu006    vrefh_th_hi_5 vrefh_th_hi_6 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu007    vrefh_th_hi_6 vrefh_th_hi_7 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu008    vrefh_th_hi_7 vrefh_th_hi_8 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu009    vrefh_th_hi_8 vrefh_th_hi_9 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu010    vrefh_th_hi_9 vrefh_th_hi_10 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu011    vrefh_th_hi_10 vrefh_th_hi_11 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu012    vrefh_th_hi_11 vrefh_th_hi_12 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu013    vrefh_th_hi_12 vrefh_th_hi_13 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu014    vrefh_th_hi_13 vrefh_th_hi_14 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu015    vrefh_th_hi_14 vrefh_th_hi_15 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu016    vrefh_th_hi_15 vrefh_th_hi_16 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu017    vrefh_th_hi_16 vrefh_th_hi_17 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu018    vrefh_th_hi_17 vrefh_th_hi_18 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu019    vrefh_th_hi_18 vrefh_th_hi_19 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu020    vrefh_th_hi_19 vrefh_th_hi_20 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu021    vrefh_th_hi_20 vrefh_th_hi_21 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu022    vrefh_th_hi_21 vrefh_th_hi_22 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu023    vrefh_th_hi_22 vrefh_th_hi_23 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu024    vrefh_th_hi_23 vrefh_th_hi_24 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu025    vrefh_th_hi_24 vrefh_th_hi_25 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu026    vrefh_th_hi_25 vrefh_th_hi_26 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu027    vrefh_th_hi_26 vrefh_th_hi_27 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu028    vrefh_th_hi_27 vrefh_th_hi_28 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu029    vrefh_th_hi_28 vrefh_th_hi_29 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu030    vrefh_th_hi_29 vrefh_th_hi_30 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu031    vrefh_th_hi_30 vrefh_th_hi_31 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu032    vrefh_th_hi_31 vrefh_th_hi_32 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu033    vrefh_th_hi_32 vrefh_th_hi_33 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu034    vrefh_th_hi_33 vrefh_th_hi_34 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu035    vrefh_th_hi_34 vrefh_th_hi_35 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu036    vrefh_th_hi_35 vrefh_th_hi_36 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu037    vrefh_th_hi_36 vrefh_th_hi_37 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu038    vrefh_th_hi_37 vrefh_th_hi_38 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu039    vrefh_th_hi_38 vrefh_th_hi_39 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu040    vrefh_th_hi_39 vrefh_th_hi_40 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu041    vrefh_th_hi_40 vrefh_th_hi_41 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu042    vrefh_th_hi_41 vrefh_th_hi_42 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu043    vrefh_th_hi_42 vrefh_th_hi_43 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu044    vrefh_th_hi_43 vrefh_th_hi_44 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu045    vrefh_th_hi_44 vrefh_th_hi_45 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu046    vrefh_th_hi_45 vrefh_th_hi_46 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu047    vrefh_th_hi_46 vrefh_th_hi_47 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu048    vrefh_th_hi_47 vrefh_th_hi_48 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu049    vrefh_th_hi_48 vrefh_th_hi_49 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu050    vrefh_th_hi_49 vrefh_th_hi_50 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu051    vrefh_th_hi_50 vrefh_th_hi_51 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu052    vrefh_th_hi_51 vrefh_th_hi_52 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu053    vrefh_th_hi_52 vrefh_th_hi_53 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu054    vrefh_th_hi_53 vrefh_th_hi_54 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu055    vrefh_th_hi_54 vrefh_th_hi_55 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu056    vrefh_th_hi_55 vrefh_th_hi_56 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu057    vrefh_th_hi_56 vrefh_th_hi_57 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu058    vrefh_th_hi_57 vrefh_th_hi_58 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu059    vrefh_th_hi_58 vrefh_th_hi_59 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu060    vrefh_th_hi_59 vrefh_th_hi_60 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu061    vrefh_th_hi_60 vrefh_th_hi_61 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu062    vrefh_th_hi_61 vrefh_th_hi_62 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu063    vrefh_th_hi_62 vrefh_th_hi_63 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu064    vrefh_th_hi_63 vrefh_th_hi_64 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu065    vrefh_th_hi_64 vrefh_th_hi_65 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu066    vrefh_th_hi_65 vrefh_th_hi_66 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu067    vrefh_th_hi_66 vrefh_th_hi_67 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu068    vrefh_th_hi_67 vrefh_th_hi_68 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu069    vrefh_th_hi_68 vrefh_th_hi_69 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu070    vrefh_th_hi_69 vrefh_th_hi_70 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu071    vrefh_th_hi_70 vrefh_th_hi_71 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu072    vrefh_th_hi_71 vrefh_th_hi_72 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu073    vrefh_th_hi_72 vrefh_th_hi_73 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu074    vrefh_th_hi_73 vrefh_th_hi_74 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu075    vrefh_th_hi_74 vrefh_th_hi_75 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu076    vrefh_th_hi_75 vrefh_th_hi_76 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu077    vrefh_th_hi_76 vrefh_th_hi_77 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu078    vrefh_th_hi_77 vrefh_th_hi_78 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu079    vrefh_th_hi_78 vrefh_th_hi_79 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu080    vrefh_th_hi_79 vrefh_th_hi_80 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu081    vrefh_th_hi_80 vrefh_th_hi_81 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu082    vrefh_th_hi_81 vrefh_th_hi_82 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu083    vrefh_th_hi_82 vrefh_th_hi_83 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu084    vrefh_th_hi_83 vrefh_th_hi_84 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu085    vrefh_th_hi_84 vrefh_th_hi_85 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu086    vrefh_th_hi_85 vrefh_th_hi_86 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu087    vrefh_th_hi_86 vrefh_th_hi_87 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu088    vrefh_th_hi_87 vrefh_th_hi_88 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu089    vrefh_th_hi_88 vrefh_th_hi_89 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu090    vrefh_th_hi_89 vrefh_th_hi_90 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu091    vrefh_th_hi_90 vrefh_th_hi_91 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu092    vrefh_th_hi_91 vrefh_th_hi_92 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu093    vrefh_th_hi_92 vrefh_th_hi_93 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu094    vrefh_th_hi_93 vrefh_th_hi_94 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu095    vrefh_th_hi_94 vrefh_th_hi_95 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu096    vrefh_th_hi_95 vrefh_th_hi_96 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu097    vrefh_th_hi_96 vrefh_th_hi_97 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu098    vrefh_th_hi_97 vrefh_th_hi_98 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu099    vrefh_th_hi_98 vrefh_th_hi_99 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu100    vrefh_th_hi_99 vrefh_th_hi_100 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu101    vrefh_th_hi_100 vrefh_th_hi_101 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu102    vrefh_th_hi_101 vrefh_th_hi_102 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu103    vrefh_th_hi_102 vrefh_th_hi_103 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu104    vrefh_th_hi_103 vrefh_th_hi_104 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu105    vrefh_th_hi_104 vrefh_th_hi_105 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu106    vrefh_th_hi_105 vrefh_th_hi_106 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu107    vrefh_th_hi_106 vrefh_th_hi_107 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu108    vrefh_th_hi_107 vrefh_th_hi_108 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu109    vrefh_th_hi_108 vrefh_th_hi_109 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu110    vrefh_th_hi_109 vrefh_th_hi_110 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu111    vrefh_th_hi_110 vrefh_th_hi_111 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu112    vrefh_th_hi_111 vrefh_th_hi_112 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu113    vrefh_th_hi_112 vrefh_th_hi_113 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu114    vrefh_th_hi_113 vrefh_th_hi_114 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu115    vrefh_th_hi_114 vrefh_th_hi_115 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu116    vrefh_th_hi_115 vrefh_th_hi_116 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu117    vrefh_th_hi_116 vrefh_th_hi_117 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu118    vrefh_th_hi_117 vrefh_th_hi_118 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu119    vrefh_th_hi_118 vrefh_th_hi_119 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu120    vrefh_th_hi_119 th_hi    vss  sky130_fd_pr__res_high_po w=4 l=2.64

* ---------------------------------------------------------------- upper threshold to fine section
XRu121    th_hi    th_hi_tp15_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu122    th_hi_tp15_1 th_hi_tp15_2 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu123    th_hi_tp15_2 th_hi_tp15_3 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu124    th_hi_tp15_3 th_hi_tp15_4 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu125    th_hi_tp15_4 th_hi_tp15_5 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu126    th_hi_tp15_5 th_hi_tp15_6 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu127    th_hi_tp15_6 th_hi_tp15_7 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu128    th_hi_tp15_7 th_hi_tp15_8 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu129    th_hi_tp15_8 tp15     vss  sky130_fd_pr__res_high_po w=4 l=2.64

* ---------------------------------------------------------------- fine section
* Taps 2 units apart at vcm + (2k+1) x 3.125 mV, k = -16 to 15, vcm between k = 0 and -1
XRu130    tp15     tp15_tp14_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu131    tp15_tp14_1 tp14     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu132    tp14     tp14_tp13_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu133    tp14_tp13_1 tp13     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu134    tp13     tp13_tp12_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu135    tp13_tp12_1 tp12     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu136    tp12     tp12_tp11_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu137    tp12_tp11_1 tp11     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu138    tp11     tp11_tp10_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu139    tp11_tp10_1 tp10     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu140    tp10     tp10_tp09_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu141    tp10_tp09_1 tp09     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu142    tp09     tp09_tp08_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu143    tp09_tp08_1 tp08     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu144    tp08     tp08_tp07_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu145    tp08_tp07_1 tp07     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu146    tp07     tp07_tp06_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu147    tp07_tp06_1 tp06     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu148    tp06     tp06_tp05_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu149    tp06_tp05_1 tp05     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu150    tp05     tp05_tp04_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu151    tp05_tp04_1 tp04     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu152    tp04     tp04_tp03_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu153    tp04_tp03_1 tp03     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu154    tp03     tp03_tp02_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu155    tp03_tp02_1 tp02     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu156    tp02     tp02_tp01_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu157    tp02_tp01_1 tp01     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu158    tp01     tp01_tp00_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu159    tp01_tp00_1 tp00     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu160    tp00     vcm      vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu161    vcm      tm01     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu162    tm01     tm01_tm02_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu163    tm01_tm02_1 tm02     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu164    tm02     tm02_tm03_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu165    tm02_tm03_1 tm03     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu166    tm03     tm03_tm04_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu167    tm03_tm04_1 tm04     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu168    tm04     tm04_tm05_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu169    tm04_tm05_1 tm05     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu170    tm05     tm05_tm06_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu171    tm05_tm06_1 tm06     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu172    tm06     tm06_tm07_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu173    tm06_tm07_1 tm07     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu174    tm07     tm07_tm08_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu175    tm07_tm08_1 tm08     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu176    tm08     tm08_tm09_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu177    tm08_tm09_1 tm09     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu178    tm09     tm09_tm10_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu179    tm09_tm10_1 tm10     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu180    tm10     tm10_tm11_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu181    tm10_tm11_1 tm11     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu182    tm11     tm11_tm12_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu183    tm11_tm12_1 tm12     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu184    tm12     tm12_tm13_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu185    tm12_tm13_1 tm13     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu186    tm13     tm13_tm14_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu187    tm13_tm14_1 tm14     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu188    tm14     tm14_tm15_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu189    tm14_tm15_1 tm15     vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu190    tm15     tm15_tm16_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu191    tm15_tm16_1 tm16     vss  sky130_fd_pr__res_high_po w=4 l=2.64

* ---------------------------------------------------------------- fine section to lower threshold
XRu192    tm16     tm16_th_lo_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu193    tm16_th_lo_1 tm16_th_lo_2 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu194    tm16_th_lo_2 tm16_th_lo_3 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu195    tm16_th_lo_3 tm16_th_lo_4 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu196    tm16_th_lo_4 tm16_th_lo_5 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu197    tm16_th_lo_5 tm16_th_lo_6 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu198    tm16_th_lo_6 tm16_th_lo_7 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu199    tm16_th_lo_7 tm16_th_lo_8 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu200    tm16_th_lo_8 th_lo    vss  sky130_fd_pr__res_high_po w=4 l=2.64

* ---------------------------------------------------------------- lower coarse section
XRu201    th_lo    th_lo_vrefl_1 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu202    th_lo_vrefl_1 th_lo_vrefl_2 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu203    th_lo_vrefl_2 th_lo_vrefl_3 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu204    th_lo_vrefl_3 th_lo_vrefl_4 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu205    th_lo_vrefl_4 th_lo_vrefl_5 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu206    th_lo_vrefl_5 th_lo_vrefl_6 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu207    th_lo_vrefl_6 th_lo_vrefl_7 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu208    th_lo_vrefl_7 th_lo_vrefl_8 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu209    th_lo_vrefl_8 th_lo_vrefl_9 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu210    th_lo_vrefl_9 th_lo_vrefl_10 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu211    th_lo_vrefl_10 th_lo_vrefl_11 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu212    th_lo_vrefl_11 th_lo_vrefl_12 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu213    th_lo_vrefl_12 th_lo_vrefl_13 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu214    th_lo_vrefl_13 th_lo_vrefl_14 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu215    th_lo_vrefl_14 th_lo_vrefl_15 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu216    th_lo_vrefl_15 th_lo_vrefl_16 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu217    th_lo_vrefl_16 th_lo_vrefl_17 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu218    th_lo_vrefl_17 th_lo_vrefl_18 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu219    th_lo_vrefl_18 th_lo_vrefl_19 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu220    th_lo_vrefl_19 th_lo_vrefl_20 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu221    th_lo_vrefl_20 th_lo_vrefl_21 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu222    th_lo_vrefl_21 th_lo_vrefl_22 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu223    th_lo_vrefl_22 th_lo_vrefl_23 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu224    th_lo_vrefl_23 th_lo_vrefl_24 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu225    th_lo_vrefl_24 th_lo_vrefl_25 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu226    th_lo_vrefl_25 th_lo_vrefl_26 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu227    th_lo_vrefl_26 th_lo_vrefl_27 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu228    th_lo_vrefl_27 th_lo_vrefl_28 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu229    th_lo_vrefl_28 th_lo_vrefl_29 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu230    th_lo_vrefl_29 th_lo_vrefl_30 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu231    th_lo_vrefl_30 th_lo_vrefl_31 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu232    th_lo_vrefl_31 th_lo_vrefl_32 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu233    th_lo_vrefl_32 th_lo_vrefl_33 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu234    th_lo_vrefl_33 th_lo_vrefl_34 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu235    th_lo_vrefl_34 th_lo_vrefl_35 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu236    th_lo_vrefl_35 th_lo_vrefl_36 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu237    th_lo_vrefl_36 th_lo_vrefl_37 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu238    th_lo_vrefl_37 th_lo_vrefl_38 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu239    th_lo_vrefl_38 th_lo_vrefl_39 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu240    th_lo_vrefl_39 th_lo_vrefl_40 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu241    th_lo_vrefl_40 th_lo_vrefl_41 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu242    th_lo_vrefl_41 th_lo_vrefl_42 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu243    th_lo_vrefl_42 th_lo_vrefl_43 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu244    th_lo_vrefl_43 th_lo_vrefl_44 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu245    th_lo_vrefl_44 th_lo_vrefl_45 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu246    th_lo_vrefl_45 th_lo_vrefl_46 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu247    th_lo_vrefl_46 th_lo_vrefl_47 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu248    th_lo_vrefl_47 th_lo_vrefl_48 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu249    th_lo_vrefl_48 th_lo_vrefl_49 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu250    th_lo_vrefl_49 th_lo_vrefl_50 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu251    th_lo_vrefl_50 th_lo_vrefl_51 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu252    th_lo_vrefl_51 th_lo_vrefl_52 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu253    th_lo_vrefl_52 th_lo_vrefl_53 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu254    th_lo_vrefl_53 th_lo_vrefl_54 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu255    th_lo_vrefl_54 th_lo_vrefl_55 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu256    th_lo_vrefl_55 th_lo_vrefl_56 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu257    th_lo_vrefl_56 th_lo_vrefl_57 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu258    th_lo_vrefl_57 th_lo_vrefl_58 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu259    th_lo_vrefl_58 th_lo_vrefl_59 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu260    th_lo_vrefl_59 th_lo_vrefl_60 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu261    th_lo_vrefl_60 th_lo_vrefl_61 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu262    th_lo_vrefl_61 th_lo_vrefl_62 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu263    th_lo_vrefl_62 th_lo_vrefl_63 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu264    th_lo_vrefl_63 th_lo_vrefl_64 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu265    th_lo_vrefl_64 th_lo_vrefl_65 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu266    th_lo_vrefl_65 th_lo_vrefl_66 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu267    th_lo_vrefl_66 th_lo_vrefl_67 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu268    th_lo_vrefl_67 th_lo_vrefl_68 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu269    th_lo_vrefl_68 th_lo_vrefl_69 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu270    th_lo_vrefl_69 th_lo_vrefl_70 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu271    th_lo_vrefl_70 th_lo_vrefl_71 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu272    th_lo_vrefl_71 th_lo_vrefl_72 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu273    th_lo_vrefl_72 th_lo_vrefl_73 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu274    th_lo_vrefl_73 th_lo_vrefl_74 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu275    th_lo_vrefl_74 th_lo_vrefl_75 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu276    th_lo_vrefl_75 th_lo_vrefl_76 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu277    th_lo_vrefl_76 th_lo_vrefl_77 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu278    th_lo_vrefl_77 th_lo_vrefl_78 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu279    th_lo_vrefl_78 th_lo_vrefl_79 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu280    th_lo_vrefl_79 th_lo_vrefl_80 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu281    th_lo_vrefl_80 th_lo_vrefl_81 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu282    th_lo_vrefl_81 th_lo_vrefl_82 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu283    th_lo_vrefl_82 th_lo_vrefl_83 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu284    th_lo_vrefl_83 th_lo_vrefl_84 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu285    th_lo_vrefl_84 th_lo_vrefl_85 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu286    th_lo_vrefl_85 th_lo_vrefl_86 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu287    th_lo_vrefl_86 th_lo_vrefl_87 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu288    th_lo_vrefl_87 th_lo_vrefl_88 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu289    th_lo_vrefl_88 th_lo_vrefl_89 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu290    th_lo_vrefl_89 th_lo_vrefl_90 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu291    th_lo_vrefl_90 th_lo_vrefl_91 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu292    th_lo_vrefl_91 th_lo_vrefl_92 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu293    th_lo_vrefl_92 th_lo_vrefl_93 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu294    th_lo_vrefl_93 th_lo_vrefl_94 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu295    th_lo_vrefl_94 th_lo_vrefl_95 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu296    th_lo_vrefl_95 th_lo_vrefl_96 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu297    th_lo_vrefl_96 th_lo_vrefl_97 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu298    th_lo_vrefl_97 th_lo_vrefl_98 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu299    th_lo_vrefl_98 th_lo_vrefl_99 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu300    th_lo_vrefl_99 th_lo_vrefl_100 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu301    th_lo_vrefl_100 th_lo_vrefl_101 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu302    th_lo_vrefl_101 th_lo_vrefl_102 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu303    th_lo_vrefl_102 th_lo_vrefl_103 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu304    th_lo_vrefl_103 th_lo_vrefl_104 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu305    th_lo_vrefl_104 th_lo_vrefl_105 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu306    th_lo_vrefl_105 th_lo_vrefl_106 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu307    th_lo_vrefl_106 th_lo_vrefl_107 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu308    th_lo_vrefl_107 th_lo_vrefl_108 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu309    th_lo_vrefl_108 th_lo_vrefl_109 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu310    th_lo_vrefl_109 th_lo_vrefl_110 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu311    th_lo_vrefl_110 th_lo_vrefl_111 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu312    th_lo_vrefl_111 th_lo_vrefl_112 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu313    th_lo_vrefl_112 th_lo_vrefl_113 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu314    th_lo_vrefl_113 th_lo_vrefl_114 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu315    th_lo_vrefl_114 th_lo_vrefl_115 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu316    th_lo_vrefl_115 th_lo_vrefl_116 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu317    th_lo_vrefl_116 th_lo_vrefl_117 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu318    th_lo_vrefl_117 th_lo_vrefl_118 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu319    th_lo_vrefl_118 th_lo_vrefl_119 vss  sky130_fd_pr__res_high_po w=4 l=2.64
XRu320    th_lo_vrefl_119 vrefl    vss  sky130_fd_pr__res_high_po w=4 l=2.64

* ---------------------------------------------------------------- threshold decoupling
* Holds each threshold against the StrongARM kickback, 22 ns with the tap resistance
XCthhi    th_hi    vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ about 2 pF
XCthlo    th_lo    vss  sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ---------------------------------------------------------------- trim bit inverters
XMi0p     t0_n     t0       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMi0n     t0_n     t0       vss      vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMi1p     t1_n     t1       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMi1n     t1_n     t1       vss      vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMi2p     t2_n     t2       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMi2n     t2_n     t2       vss      vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMi3p     t3_n     t3       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMi3n     t3_n     t3       vss      vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMi4p     t4_n     t4       vdd      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMi4n     t4_n     t4       vss      vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ---------------------------------------------------------------- trim tap tree
* Offset-binary index u = c + 16, so t4 (the sign) selects the lower half when high.
* The tree carries no current, since vtp drives only gates.
* Minimum-length LVT NMOS so that the path conducts at 0.8 V at ss_cold.
XTa0_00n  tm16     t0_n     m1_00    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_00p  tm16     t0       m1_00    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_00n  tm15     t0       m1_00    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_00p  tm15     t0_n     m1_00    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_01n  tm14     t0_n     m1_01    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_01p  tm14     t0       m1_01    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_01n  tm13     t0       m1_01    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_01p  tm13     t0_n     m1_01    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_02n  tm12     t0_n     m1_02    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_02p  tm12     t0       m1_02    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_02n  tm11     t0       m1_02    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_02p  tm11     t0_n     m1_02    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_03n  tm10     t0_n     m1_03    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_03p  tm10     t0       m1_03    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_03n  tm09     t0       m1_03    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_03p  tm09     t0_n     m1_03    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_04n  tm08     t0_n     m1_04    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_04p  tm08     t0       m1_04    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_04n  tm07     t0       m1_04    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_04p  tm07     t0_n     m1_04    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_05n  tm06     t0_n     m1_05    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_05p  tm06     t0       m1_05    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_05n  tm05     t0       m1_05    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_05p  tm05     t0_n     m1_05    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_06n  tm04     t0_n     m1_06    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_06p  tm04     t0       m1_06    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_06n  tm03     t0       m1_06    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_06p  tm03     t0_n     m1_06    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_07n  tm02     t0_n     m1_07    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_07p  tm02     t0       m1_07    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_07n  tm01     t0       m1_07    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_07p  tm01     t0_n     m1_07    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_08n  tp00     t0_n     m1_08    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_08p  tp00     t0       m1_08    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_08n  tp01     t0       m1_08    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_08p  tp01     t0_n     m1_08    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_09n  tp02     t0_n     m1_09    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_09p  tp02     t0       m1_09    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_09n  tp03     t0       m1_09    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_09p  tp03     t0_n     m1_09    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_10n  tp04     t0_n     m1_10    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_10p  tp04     t0       m1_10    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_10n  tp05     t0       m1_10    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_10p  tp05     t0_n     m1_10    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_11n  tp06     t0_n     m1_11    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_11p  tp06     t0       m1_11    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_11n  tp07     t0       m1_11    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_11p  tp07     t0_n     m1_11    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_12n  tp08     t0_n     m1_12    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_12p  tp08     t0       m1_12    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_12n  tp09     t0       m1_12    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_12p  tp09     t0_n     m1_12    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_13n  tp10     t0_n     m1_13    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_13p  tp10     t0       m1_13    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_13n  tp11     t0       m1_13    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_13p  tp11     t0_n     m1_13    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_14n  tp12     t0_n     m1_14    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_14p  tp12     t0       m1_14    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_14n  tp13     t0       m1_14    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_14p  tp13     t0_n     m1_14    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_15n  tp14     t0_n     m1_15    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa0_15p  tp14     t0       m1_15    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_15n  tp15     t0       m1_15    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb0_15p  tp15     t0_n     m1_15    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

XTa1_00n  m1_00    t1_n     m2_00    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_00p  m1_00    t1       m2_00    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_00n  m1_01    t1       m2_00    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_00p  m1_01    t1_n     m2_00    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_01n  m1_02    t1_n     m2_01    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_01p  m1_02    t1       m2_01    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_01n  m1_03    t1       m2_01    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_01p  m1_03    t1_n     m2_01    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_02n  m1_04    t1_n     m2_02    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_02p  m1_04    t1       m2_02    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_02n  m1_05    t1       m2_02    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_02p  m1_05    t1_n     m2_02    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_03n  m1_06    t1_n     m2_03    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_03p  m1_06    t1       m2_03    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_03n  m1_07    t1       m2_03    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_03p  m1_07    t1_n     m2_03    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_04n  m1_08    t1_n     m2_04    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_04p  m1_08    t1       m2_04    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_04n  m1_09    t1       m2_04    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_04p  m1_09    t1_n     m2_04    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_05n  m1_10    t1_n     m2_05    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_05p  m1_10    t1       m2_05    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_05n  m1_11    t1       m2_05    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_05p  m1_11    t1_n     m2_05    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_06n  m1_12    t1_n     m2_06    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_06p  m1_12    t1       m2_06    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_06n  m1_13    t1       m2_06    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_06p  m1_13    t1_n     m2_06    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_07n  m1_14    t1_n     m2_07    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa1_07p  m1_14    t1       m2_07    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_07n  m1_15    t1       m2_07    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb1_07p  m1_15    t1_n     m2_07    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

XTa2_00n  m2_00    t2_n     m3_00    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa2_00p  m2_00    t2       m3_00    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb2_00n  m2_01    t2       m3_00    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb2_00p  m2_01    t2_n     m3_00    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa2_01n  m2_02    t2_n     m3_01    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa2_01p  m2_02    t2       m3_01    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb2_01n  m2_03    t2       m3_01    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb2_01p  m2_03    t2_n     m3_01    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa2_02n  m2_04    t2_n     m3_02    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa2_02p  m2_04    t2       m3_02    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb2_02n  m2_05    t2       m3_02    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb2_02p  m2_05    t2_n     m3_02    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa2_03n  m2_06    t2_n     m3_03    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa2_03p  m2_06    t2       m3_03    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb2_03n  m2_07    t2       m3_03    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb2_03p  m2_07    t2_n     m3_03    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

XTa3_00n  m3_00    t3_n     m4_00    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa3_00p  m3_00    t3       m4_00    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb3_00n  m3_01    t3       m4_00    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb3_00p  m3_01    t3_n     m4_00    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa3_01n  m3_02    t3_n     m4_01    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa3_01p  m3_02    t3       m4_01    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb3_01n  m3_03    t3       m4_01    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb3_01p  m3_03    t3_n     m4_01    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

XTa4_00n  m4_00    t4       vtp      vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTa4_00p  m4_00    t4_n     vtp      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb4_00n  m4_01    t4_n     vtp      vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTb4_00p  m4_01    t4       vtp      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- vtn replica path
* Five switches held on, so vtn sees the same source impedance as vtp
XTr1n     vcm      vdd      rp1      vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTr1p     vcm      vss      rp1      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTr2n     rp1      vdd      rp2      vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTr2p     rp1      vss      rp2      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTr3n     rp2      vdd      rp3      vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTr3p     rp2      vss      rp3      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTr4n     rp3      vdd      rp4      vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTr4p     rp3      vss      rp4      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTr5n     rp4      vdd      vtn      vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XTr5p     rp4      vss      vtn      vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---------------------------------------------------------------- trim drive decoupling
* Equal filters on vtp and vtn, so a step on the vcm pin reaches both alike
XCvtp     vtp      vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.5 pF
XCvtn     vtn      vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---------------------------------------------------------------- vcm filter
* About 200 kOhm and 7.5 pF, 1.5 us, in four segments for the layout
XRf1      vcm      vf1      vss  sky130_fd_pr__res_high_po w=0.5 l=76  $ about 50 kOhm
XRf2      vf1      vf2      vss  sky130_fd_pr__res_high_po w=0.5 l=76
XRf3      vf2      vf3      vss  sky130_fd_pr__res_high_po w=0.5 l=76
XRf4      vf3      vcmf     vss  sky130_fd_pr__res_high_po w=0.5 l=76
XCf       vcmf     vss  sky130_fd_pr__cap_mim_m3_1 w=60 l=60  $ about 7.5 pF

.ends ladder
