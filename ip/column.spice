* Written by tools/column_netlist.py; edit the generator, not this file.
.subckt column en pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31 pd32 pd33 pd34 pd35 pd36 pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47 pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57 pd58 pd59 pd60 pd61 pd62 pd63 pd_rep ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vbp_pu vrefr vref von voff req_sense0 req_sense1 req_sense2 req_sense3 req_sense4 req_sense5 req_sense6 req_sense7 req_sense8 req_sense9 req_sense10 req_sense11 req_sense12 req_sense13 req_sense14 req_sense15 req_sense16 req_sense17 req_sense18 req_sense19 req_sense20 req_sense21 req_sense22 req_sense23 req_sense24 req_sense25 req_sense26 req_sense27 req_sense28 req_sense29 req_sense30 req_sense31 req_sense32 req_sense33 req_sense34 req_sense35 req_sense36 req_sense37 req_sense38 req_sense39 req_sense40 req_sense41 req_sense42 req_sense43 req_sense44 req_sense45 req_sense46 req_sense47 req_sense48 req_sense49 req_sense50 req_sense51 req_sense52 req_sense53 req_sense54 req_sense55 req_sense56 req_sense57 req_sense58 req_sense59 req_sense60 req_sense61 req_sense62 req_sense63 ack_in0 ack_in1 ack_in2 ack_in3 ack_in4 ack_in5 ack_in6 ack_in7 ack_in8 ack_in9 ack_in10 ack_in11 ack_in12 ack_in13 ack_in14 ack_in15 ack_in16 ack_in17 ack_in18 ack_in19 ack_in20 ack_in21 ack_in22 ack_in23 ack_in24 ack_in25 ack_in26 ack_in27 ack_in28 ack_in29 ack_in30 ack_in31 ack_in32 ack_in33 ack_in34 ack_in35 ack_in36 ack_in37 ack_in38 ack_in39 ack_in40 ack_in41 ack_in42 ack_in43 ack_in44 ack_in45 ack_in46 ack_in47 ack_in48 ack_in49 ack_in50 ack_in51 ack_in52 ack_in53 ack_in54 ack_in55 ack_in56 ack_in57 ack_in58 ack_in59 ack_in60 ack_in61 ack_in62 ack_in63 con_sense coff_sense any_sense cack_in crst_in vdd vss

* PIXELS
Xpix0 pd0 en ack0 cack crst vrefr req_n0 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on0 off0 rst0 pr0 a1_0 a2_0 diff0 pixel
Xpix1 pd1 en ack1 cack crst vrefr req_n1 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on1 off1 rst1 pr1 a1_1 a2_1 diff1 pixel
Xpix2 pd2 en ack2 cack crst vrefr req_n2 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on2 off2 rst2 pr2 a1_2 a2_2 diff2 pixel
Xpix3 pd3 en ack3 cack crst vrefr req_n3 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on3 off3 rst3 pr3 a1_3 a2_3 diff3 pixel
Xpix4 pd4 en ack4 cack crst vrefr req_n4 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on4 off4 rst4 pr4 a1_4 a2_4 diff4 pixel
Xpix5 pd5 en ack5 cack crst vrefr req_n5 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on5 off5 rst5 pr5 a1_5 a2_5 diff5 pixel
Xpix6 pd6 en ack6 cack crst vrefr req_n6 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on6 off6 rst6 pr6 a1_6 a2_6 diff6 pixel
Xpix7 pd7 en ack7 cack crst vrefr req_n7 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on7 off7 rst7 pr7 a1_7 a2_7 diff7 pixel
Xpix8 pd8 en ack8 cack crst vrefr req_n8 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on8 off8 rst8 pr8 a1_8 a2_8 diff8 pixel
Xpix9 pd9 en ack9 cack crst vrefr req_n9 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on9 off9 rst9 pr9 a1_9 a2_9 diff9 pixel
Xpix10 pd10 en ack10 cack crst vrefr req_n10 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on10 off10 rst10 pr10 a1_10 a2_10 diff10 pixel
Xpix11 pd11 en ack11 cack crst vrefr req_n11 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on11 off11 rst11 pr11 a1_11 a2_11 diff11 pixel
Xpix12 pd12 en ack12 cack crst vrefr req_n12 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on12 off12 rst12 pr12 a1_12 a2_12 diff12 pixel
Xpix13 pd13 en ack13 cack crst vrefr req_n13 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on13 off13 rst13 pr13 a1_13 a2_13 diff13 pixel
Xpix14 pd14 en ack14 cack crst vrefr req_n14 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on14 off14 rst14 pr14 a1_14 a2_14 diff14 pixel
Xpix15 pd15 en ack15 cack crst vrefr req_n15 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on15 off15 rst15 pr15 a1_15 a2_15 diff15 pixel
Xpix16 pd16 en ack16 cack crst vrefr req_n16 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on16 off16 rst16 pr16 a1_16 a2_16 diff16 pixel
Xpix17 pd17 en ack17 cack crst vrefr req_n17 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on17 off17 rst17 pr17 a1_17 a2_17 diff17 pixel
Xpix18 pd18 en ack18 cack crst vrefr req_n18 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on18 off18 rst18 pr18 a1_18 a2_18 diff18 pixel
Xpix19 pd19 en ack19 cack crst vrefr req_n19 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on19 off19 rst19 pr19 a1_19 a2_19 diff19 pixel
Xpix20 pd20 en ack20 cack crst vrefr req_n20 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on20 off20 rst20 pr20 a1_20 a2_20 diff20 pixel
Xpix21 pd21 en ack21 cack crst vrefr req_n21 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on21 off21 rst21 pr21 a1_21 a2_21 diff21 pixel
Xpix22 pd22 en ack22 cack crst vrefr req_n22 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on22 off22 rst22 pr22 a1_22 a2_22 diff22 pixel
Xpix23 pd23 en ack23 cack crst vrefr req_n23 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on23 off23 rst23 pr23 a1_23 a2_23 diff23 pixel
Xpix24 pd24 en ack24 cack crst vrefr req_n24 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on24 off24 rst24 pr24 a1_24 a2_24 diff24 pixel
Xpix25 pd25 en ack25 cack crst vrefr req_n25 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on25 off25 rst25 pr25 a1_25 a2_25 diff25 pixel
Xpix26 pd26 en ack26 cack crst vrefr req_n26 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on26 off26 rst26 pr26 a1_26 a2_26 diff26 pixel
Xpix27 pd27 en ack27 cack crst vrefr req_n27 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on27 off27 rst27 pr27 a1_27 a2_27 diff27 pixel
Xpix28 pd28 en ack28 cack crst vrefr req_n28 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on28 off28 rst28 pr28 a1_28 a2_28 diff28 pixel
Xpix29 pd29 en ack29 cack crst vrefr req_n29 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on29 off29 rst29 pr29 a1_29 a2_29 diff29 pixel
Xpix30 pd30 en ack30 cack crst vrefr req_n30 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on30 off30 rst30 pr30 a1_30 a2_30 diff30 pixel
Xpix31 pd31 en ack31 cack crst vrefr req_n31 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on31 off31 rst31 pr31 a1_31 a2_31 diff31 pixel
Xpix32 pd32 en ack32 cack crst vrefr req_n32 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on32 off32 rst32 pr32 a1_32 a2_32 diff32 pixel
Xpix33 pd33 en ack33 cack crst vrefr req_n33 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on33 off33 rst33 pr33 a1_33 a2_33 diff33 pixel
Xpix34 pd34 en ack34 cack crst vrefr req_n34 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on34 off34 rst34 pr34 a1_34 a2_34 diff34 pixel
Xpix35 pd35 en ack35 cack crst vrefr req_n35 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on35 off35 rst35 pr35 a1_35 a2_35 diff35 pixel
Xpix36 pd36 en ack36 cack crst vrefr req_n36 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on36 off36 rst36 pr36 a1_36 a2_36 diff36 pixel
Xpix37 pd37 en ack37 cack crst vrefr req_n37 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on37 off37 rst37 pr37 a1_37 a2_37 diff37 pixel
Xpix38 pd38 en ack38 cack crst vrefr req_n38 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on38 off38 rst38 pr38 a1_38 a2_38 diff38 pixel
Xpix39 pd39 en ack39 cack crst vrefr req_n39 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on39 off39 rst39 pr39 a1_39 a2_39 diff39 pixel
Xpix40 pd40 en ack40 cack crst vrefr req_n40 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on40 off40 rst40 pr40 a1_40 a2_40 diff40 pixel
Xpix41 pd41 en ack41 cack crst vrefr req_n41 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on41 off41 rst41 pr41 a1_41 a2_41 diff41 pixel
Xpix42 pd42 en ack42 cack crst vrefr req_n42 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on42 off42 rst42 pr42 a1_42 a2_42 diff42 pixel
Xpix43 pd43 en ack43 cack crst vrefr req_n43 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on43 off43 rst43 pr43 a1_43 a2_43 diff43 pixel
Xpix44 pd44 en ack44 cack crst vrefr req_n44 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on44 off44 rst44 pr44 a1_44 a2_44 diff44 pixel
Xpix45 pd45 en ack45 cack crst vrefr req_n45 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on45 off45 rst45 pr45 a1_45 a2_45 diff45 pixel
Xpix46 pd46 en ack46 cack crst vrefr req_n46 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on46 off46 rst46 pr46 a1_46 a2_46 diff46 pixel
Xpix47 pd47 en ack47 cack crst vrefr req_n47 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on47 off47 rst47 pr47 a1_47 a2_47 diff47 pixel
Xpix48 pd48 en ack48 cack crst vrefr req_n48 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on48 off48 rst48 pr48 a1_48 a2_48 diff48 pixel
Xpix49 pd49 en ack49 cack crst vrefr req_n49 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on49 off49 rst49 pr49 a1_49 a2_49 diff49 pixel
Xpix50 pd50 en ack50 cack crst vrefr req_n50 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on50 off50 rst50 pr50 a1_50 a2_50 diff50 pixel
Xpix51 pd51 en ack51 cack crst vrefr req_n51 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on51 off51 rst51 pr51 a1_51 a2_51 diff51 pixel
Xpix52 pd52 en ack52 cack crst vrefr req_n52 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on52 off52 rst52 pr52 a1_52 a2_52 diff52 pixel
Xpix53 pd53 en ack53 cack crst vrefr req_n53 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on53 off53 rst53 pr53 a1_53 a2_53 diff53 pixel
Xpix54 pd54 en ack54 cack crst vrefr req_n54 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on54 off54 rst54 pr54 a1_54 a2_54 diff54 pixel
Xpix55 pd55 en ack55 cack crst vrefr req_n55 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on55 off55 rst55 pr55 a1_55 a2_55 diff55 pixel
Xpix56 pd56 en ack56 cack crst vrefr req_n56 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on56 off56 rst56 pr56 a1_56 a2_56 diff56 pixel
Xpix57 pd57 en ack57 cack crst vrefr req_n57 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on57 off57 rst57 pr57 a1_57 a2_57 diff57 pixel
Xpix58 pd58 en ack58 cack crst vrefr req_n58 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on58 off58 rst58 pr58 a1_58 a2_58 diff58 pixel
Xpix59 pd59 en ack59 cack crst vrefr req_n59 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on59 off59 rst59 pr59 a1_59 a2_59 diff59 pixel
Xpix60 pd60 en ack60 cack crst vrefr req_n60 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on60 off60 rst60 pr60 a1_60 a2_60 diff60 pixel
Xpix61 pd61 en ack61 cack crst vrefr req_n61 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on61 off61 rst61 pr61 a1_61 a2_61 diff61 pixel
Xpix62 pd62 en ack62 cack crst vrefr req_n62 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on62 off62 rst62 pr62 a1_62 a2_62 diff62 pixel
Xpix63 pd63 en ack63 cack crst vrefr req_n63 con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd vss on63 off63 rst63 pr63 a1_63 a2_63 diff63 pixel

* ROW INTERFACES
Xrow0 req_n0 req_sense0 ack_in0 ack0 any_n vbp_pu vdd vss row_if
Xrow1 req_n1 req_sense1 ack_in1 ack1 any_n vbp_pu vdd vss row_if
Xrow2 req_n2 req_sense2 ack_in2 ack2 any_n vbp_pu vdd vss row_if
Xrow3 req_n3 req_sense3 ack_in3 ack3 any_n vbp_pu vdd vss row_if
Xrow4 req_n4 req_sense4 ack_in4 ack4 any_n vbp_pu vdd vss row_if
Xrow5 req_n5 req_sense5 ack_in5 ack5 any_n vbp_pu vdd vss row_if
Xrow6 req_n6 req_sense6 ack_in6 ack6 any_n vbp_pu vdd vss row_if
Xrow7 req_n7 req_sense7 ack_in7 ack7 any_n vbp_pu vdd vss row_if
Xrow8 req_n8 req_sense8 ack_in8 ack8 any_n vbp_pu vdd vss row_if
Xrow9 req_n9 req_sense9 ack_in9 ack9 any_n vbp_pu vdd vss row_if
Xrow10 req_n10 req_sense10 ack_in10 ack10 any_n vbp_pu vdd vss row_if
Xrow11 req_n11 req_sense11 ack_in11 ack11 any_n vbp_pu vdd vss row_if
Xrow12 req_n12 req_sense12 ack_in12 ack12 any_n vbp_pu vdd vss row_if
Xrow13 req_n13 req_sense13 ack_in13 ack13 any_n vbp_pu vdd vss row_if
Xrow14 req_n14 req_sense14 ack_in14 ack14 any_n vbp_pu vdd vss row_if
Xrow15 req_n15 req_sense15 ack_in15 ack15 any_n vbp_pu vdd vss row_if
Xrow16 req_n16 req_sense16 ack_in16 ack16 any_n vbp_pu vdd vss row_if
Xrow17 req_n17 req_sense17 ack_in17 ack17 any_n vbp_pu vdd vss row_if
Xrow18 req_n18 req_sense18 ack_in18 ack18 any_n vbp_pu vdd vss row_if
Xrow19 req_n19 req_sense19 ack_in19 ack19 any_n vbp_pu vdd vss row_if
Xrow20 req_n20 req_sense20 ack_in20 ack20 any_n vbp_pu vdd vss row_if
Xrow21 req_n21 req_sense21 ack_in21 ack21 any_n vbp_pu vdd vss row_if
Xrow22 req_n22 req_sense22 ack_in22 ack22 any_n vbp_pu vdd vss row_if
Xrow23 req_n23 req_sense23 ack_in23 ack23 any_n vbp_pu vdd vss row_if
Xrow24 req_n24 req_sense24 ack_in24 ack24 any_n vbp_pu vdd vss row_if
Xrow25 req_n25 req_sense25 ack_in25 ack25 any_n vbp_pu vdd vss row_if
Xrow26 req_n26 req_sense26 ack_in26 ack26 any_n vbp_pu vdd vss row_if
Xrow27 req_n27 req_sense27 ack_in27 ack27 any_n vbp_pu vdd vss row_if
Xrow28 req_n28 req_sense28 ack_in28 ack28 any_n vbp_pu vdd vss row_if
Xrow29 req_n29 req_sense29 ack_in29 ack29 any_n vbp_pu vdd vss row_if
Xrow30 req_n30 req_sense30 ack_in30 ack30 any_n vbp_pu vdd vss row_if
Xrow31 req_n31 req_sense31 ack_in31 ack31 any_n vbp_pu vdd vss row_if
Xrow32 req_n32 req_sense32 ack_in32 ack32 any_n vbp_pu vdd vss row_if
Xrow33 req_n33 req_sense33 ack_in33 ack33 any_n vbp_pu vdd vss row_if
Xrow34 req_n34 req_sense34 ack_in34 ack34 any_n vbp_pu vdd vss row_if
Xrow35 req_n35 req_sense35 ack_in35 ack35 any_n vbp_pu vdd vss row_if
Xrow36 req_n36 req_sense36 ack_in36 ack36 any_n vbp_pu vdd vss row_if
Xrow37 req_n37 req_sense37 ack_in37 ack37 any_n vbp_pu vdd vss row_if
Xrow38 req_n38 req_sense38 ack_in38 ack38 any_n vbp_pu vdd vss row_if
Xrow39 req_n39 req_sense39 ack_in39 ack39 any_n vbp_pu vdd vss row_if
Xrow40 req_n40 req_sense40 ack_in40 ack40 any_n vbp_pu vdd vss row_if
Xrow41 req_n41 req_sense41 ack_in41 ack41 any_n vbp_pu vdd vss row_if
Xrow42 req_n42 req_sense42 ack_in42 ack42 any_n vbp_pu vdd vss row_if
Xrow43 req_n43 req_sense43 ack_in43 ack43 any_n vbp_pu vdd vss row_if
Xrow44 req_n44 req_sense44 ack_in44 ack44 any_n vbp_pu vdd vss row_if
Xrow45 req_n45 req_sense45 ack_in45 ack45 any_n vbp_pu vdd vss row_if
Xrow46 req_n46 req_sense46 ack_in46 ack46 any_n vbp_pu vdd vss row_if
Xrow47 req_n47 req_sense47 ack_in47 ack47 any_n vbp_pu vdd vss row_if
Xrow48 req_n48 req_sense48 ack_in48 ack48 any_n vbp_pu vdd vss row_if
Xrow49 req_n49 req_sense49 ack_in49 ack49 any_n vbp_pu vdd vss row_if
Xrow50 req_n50 req_sense50 ack_in50 ack50 any_n vbp_pu vdd vss row_if
Xrow51 req_n51 req_sense51 ack_in51 ack51 any_n vbp_pu vdd vss row_if
Xrow52 req_n52 req_sense52 ack_in52 ack52 any_n vbp_pu vdd vss row_if
Xrow53 req_n53 req_sense53 ack_in53 ack53 any_n vbp_pu vdd vss row_if
Xrow54 req_n54 req_sense54 ack_in54 ack54 any_n vbp_pu vdd vss row_if
Xrow55 req_n55 req_sense55 ack_in55 ack55 any_n vbp_pu vdd vss row_if
Xrow56 req_n56 req_sense56 ack_in56 ack56 any_n vbp_pu vdd vss row_if
Xrow57 req_n57 req_sense57 ack_in57 ack57 any_n vbp_pu vdd vss row_if
Xrow58 req_n58 req_sense58 ack_in58 ack58 any_n vbp_pu vdd vss row_if
Xrow59 req_n59 req_sense59 ack_in59 ack59 any_n vbp_pu vdd vss row_if
Xrow60 req_n60 req_sense60 ack_in60 ack60 any_n vbp_pu vdd vss row_if
Xrow61 req_n61 req_sense61 ack_in61 ack61 any_n vbp_pu vdd vss row_if
Xrow62 req_n62 req_sense62 ack_in62 ack62 any_n vbp_pu vdd vss row_if
Xrow63 req_n63 req_sense63 ack_in63 ack63 any_n vbp_pu vdd vss row_if

* COLUMN EDGE
Xcol con_n coff_n any_n con_sense coff_sense any_sense cack_in cack crst_in crst vbp_pu vrefr vdd vss column_if
Xlevel pd_rep vldc1 vldc2 ib_a1 ib_a2 ib_pr ib_sf ib_lc en en_b vdd vss level_ctrl
Xbias en en_b ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vdd vss bias_gen
.ends column
