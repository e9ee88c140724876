// chargesheet inputs sha256 e19598e37bd288225c5e9abd26c3b558dc1f2d2e76ea668be1b33b8dbc2e6c98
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
    (INTERCONNECT inst0/X y (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y inst0/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst2/Y inst1/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u1/Y inst2/B (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_mux2g_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.117265:0.125593:0.125593) (0.124917:0.134068:0.134068))
    (IOPATH A1 X (0.113946:0.113946:0.113946) (0.135814:0.135814:0.135814))
    (IOPATH S X (0.161441:0.161441:0.161441) (0.172470:0.172470:0.172470))
    (COND A1 & !S
     (IOPATH A0 X (0.117265:0.125593:0.125593) (0.124900:0.134050:0.134050))
    )
    (COND !A1 & !S
     (IOPATH A0 X (0.117255:0.125583:0.125583) (0.124917:0.134068:0.134068))
    )
    (COND A0 & S
     (IOPATH A1 X (0.113946:0.113946:0.113946) (0.135808:0.135808:0.135808))
    )
    (COND !A0 & S
     (IOPATH A1 X (0.113941:0.113941:0.113941) (0.135814:0.135814:0.135814))
    )
    (COND A0 & !A1
     (IOPATH S X (0.161441:0.161441:0.161441) (0.144213:0.144213:0.144213))
    )
    (COND !A0 & A1
     (IOPATH S X (0.151184:0.151184:0.151184) (0.172470:0.172470:0.172470))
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
)
