// chargesheet inputs sha256 8055e0a83672339acc55ca241b47b1841ce53f361d90d31465d1152a79b87c8c
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sample_chain")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet consume/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.95:1.95:1.95)
 (PROCESS "ff")
 (TEMPERATURE -40.0:-40.0:-40.0)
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
    (IOPATH A0 X (0.106377:0.114666:0.114666) (0.115707:0.124810:0.124810))
    (IOPATH A1 X (0.103052:0.103052:0.103052) (0.126481:0.126481:0.126481))
    (IOPATH S X (0.150501:0.150501:0.150501) (0.163673:0.163673:0.163673))
    (COND A1 & !S
     (IOPATH A0 X (0.106377:0.114666:0.114666) (0.115692:0.124793:0.124793))
    )
    (COND !A1 & !S
     (IOPATH A0 X (0.106368:0.114657:0.114657) (0.115707:0.124810:0.124810))
    )
    (COND A0 & S
     (IOPATH A1 X (0.103052:0.103052:0.103052) (0.126476:0.126476:0.126476))
    )
    (COND !A0 & S
     (IOPATH A1 X (0.103048:0.103048:0.103048) (0.126481:0.126481:0.126481))
    )
    (COND A0 & !A1
     (IOPATH S X (0.150501:0.150501:0.150501) (0.135352:0.135352:0.135352))
    )
    (COND !A0 & A1
     (IOPATH S X (0.140416:0.140416:0.140416) (0.163673:0.163673:0.163673))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.116737:0.116737:0.116737) (0.055580:0.055580:0.055580))
    (IOPATH A2 Y (0.125774:0.125774:0.125774) (0.055730:0.055730:0.055730))
    (IOPATH B1 Y (0.092365:0.092365:0.092365) (0.039101:0.039101:0.039101))
    (IOPATH B2 Y (0.097868:0.099103:0.099103) (0.041195:0.043312:0.043312))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.116737:0.116737:0.116737) (0.049384:0.049384:0.049384))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.101449:0.101449:0.101449) (0.048779:0.048779:0.048779))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.090763:0.090763:0.090763) (0.055580:0.055580:0.055580))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.125774:0.125774:0.125774) (0.049737:0.049737:0.049737))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.115619:0.115619:0.115619) (0.049087:0.049087:0.049087))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.100358:0.100358:0.100358) (0.055730:0.055730:0.055730))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.092365:0.092365:0.092365) (0.039101:0.039101:0.039101))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.076689:0.076689:0.076689) (0.038681:0.038681:0.038681))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.065603:0.065603:0.065603) (0.038389:0.038389:0.038389))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.097868:0.099103:0.099103) (0.041195:0.043312:0.043312))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.088162:0.089348:0.089348) (0.040935:0.043034:0.043034))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.071342:0.072501:0.072501) (0.040599:0.042656:0.042656))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.057484:0.057484:0.057484) (0.051154:0.051154:0.051154))
    (IOPATH B Y (0.054779:0.054779:0.054779) (0.053929:0.053929:0.053929))
    (IOPATH C Y (0.072460:0.072460:0.072460) (0.056369:0.056369:0.056369))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.047232:0.047232:0.047232) (0.027737:0.027737:0.027737))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE u5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.109484:0.110811:0.110811) (0.049551:0.049782:0.049782))
    (IOPATH TE Z (0.090638:0.090638:0.090638) (0.043175:0.043175:0.043175) (0.004564:0.004564:0.004564) (0.090638:0.090638:0.090638) (0.047701:0.047701:0.047701) (0.043175:0.043175:0.043175))
   )
  )
 )
)
