// chargesheet inputs sha256 2e8d80c92401ec09f9988f927041178d27783faf0e1f35eb1b10657fc8c94390
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sample_chain")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet consume/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.8:1.8:1.8)
 (PROCESS "tt")
 (TEMPERATURE 25.0:25.0:25.0)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sample_chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s2_b inst2/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s2_c inst2/C (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_a2 inst1/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b1 inst1/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b2 inst1/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s4_a1 inst0/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s4_s inst0/S (0.000000:0.000000:0.000000))
    (INTERCONNECT s5_te u5/TE (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/X u5/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y inst0/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst2/Y inst1/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u1/Y inst2/B (0.000000:0.000000:0.000000))
    (INTERCONNECT u5/Z y (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_mux2g_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.148236:0.163460:0.163460) (0.168625:0.181984:0.181984))
    (IOPATH A1 X (0.140124:0.140124:0.140124) (0.174894:0.174894:0.174894))
    (IOPATH S X (0.195504:0.195504:0.195504) (0.223323:0.223323:0.223323))
    (COND A1 & !S
     (IOPATH A0 X (0.148236:0.163460:0.163460) (0.168590:0.181951:0.181951))
    )
    (COND !A1 & !S
     (IOPATH A0 X (0.148210:0.163433:0.163433) (0.168625:0.181984:0.181984))
    )
    (COND A0 & S
     (IOPATH A1 X (0.140124:0.140124:0.140124) (0.174883:0.174883:0.174883))
    )
    (COND !A0 & S
     (IOPATH A1 X (0.140105:0.140105:0.140105) (0.174894:0.174894:0.174894))
    )
    (COND A0 & !A1
     (IOPATH S X (0.195504:0.195504:0.195504) (0.190955:0.190955:0.190955))
    )
    (COND !A0 & A1
     (IOPATH S X (0.189419:0.189419:0.189419) (0.223323:0.223323:0.223323))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.137093:0.137093:0.137093) (0.079684:0.079684:0.079684))
    (IOPATH A2 Y (0.147230:0.147230:0.147230) (0.080241:0.080241:0.080241))
    (IOPATH B1 Y (0.107153:0.107153:0.107153) (0.055515:0.055515:0.055515))
    (IOPATH B2 Y (0.123149:0.123988:0.123988) (0.059340:0.062693:0.062693))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.137093:0.137093:0.137093) (0.070640:0.070640:0.070640))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.119419:0.119419:0.119419) (0.070053:0.070053:0.070053))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.105911:0.105911:0.105911) (0.079684:0.079684:0.079684))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.147230:0.147230:0.147230) (0.071281:0.071281:0.071281))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.135474:0.135474:0.135474) (0.070585:0.070585:0.070585))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.116390:0.116390:0.116390) (0.080241:0.080241:0.080241))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.107153:0.107153:0.107153) (0.055515:0.055515:0.055515))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.089092:0.089092:0.089092) (0.055105:0.055105:0.055105))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.075586:0.075586:0.075586) (0.054746:0.054746:0.054746))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.123149:0.123988:0.123988) (0.059340:0.062693:0.062693))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.111033:0.111830:0.111830) (0.059062:0.062410:0.062410))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.090699:0.091472:0.091472) (0.058642:0.061942:0.061942))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.064642:0.064642:0.064642) (0.073485:0.073485:0.073485))
    (IOPATH B Y (0.063187:0.063187:0.063187) (0.080022:0.080022:0.080022))
    (IOPATH C Y (0.079953:0.079953:0.079953) (0.083995:0.083995:0.083995))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.053285:0.053285:0.053285) (0.038711:0.038711:0.038711))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE u5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.132590:0.133501:0.133501) (0.073708:0.074115:0.074115))
    (IOPATH TE Z (0.115514:0.115514:0.115514) (0.060970:0.060970:0.060970) (0.003744:0.003744:0.003744) (0.115514:0.115514:0.115514) (0.057616:0.057616:0.057616) (0.060970:0.060970:0.060970))
   )
  )
 )
)
