(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "tribus_overlap")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet consume/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.8:1.8:1.8)
 (PROCESS "tt")
 (TEMPERATURE 25.0:25.0:25.0)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "tribus_overlap")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a inst10/A (0.000000:0.000000:0.000000))
    (INTERCONNECT b inst7/A (0.000000:0.000000:0.000000))
    (INTERCONNECT c inst8/A (0.000000:0.000000:0.000000))
    (INTERCONNECT d inst9/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s0 inst0/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s0 inst1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s0 inst5/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s1 inst0/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s1 inst2/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s1 inst6/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/Y inst10/TE (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y inst4/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y inst6/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst10/Z inst3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst10/Z y (0.000000:0.000000:0.000000))
    (INTERCONNECT inst2/Y inst4/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst2/Y inst5/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst3/Y yn (0.000000:0.000000:0.000000))
    (INTERCONNECT inst4/Y inst9/TE (0.000000:0.000000:0.000000))
    (INTERCONNECT inst5/Y inst8/TE (0.000000:0.000000:0.000000))
    (INTERCONNECT inst6/Y inst7/TE (0.000000:0.000000:0.000000))
    (INTERCONNECT inst7/Z inst3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst7/Z y (0.000000:0.000000:0.000000))
    (INTERCONNECT inst8/Z inst3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst8/Z y (0.000000:0.000000:0.000000))
    (INTERCONNECT inst9/Z inst3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst9/Z y (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.154759:0.154759:0.154759) (0.090490:0.090490:0.090490))
    (IOPATH A2 Y (0.000000:0.000000:0.000000))
    (IOPATH B1 Y (0.124954:0.124954:0.124954) (0.066786:0.066786:0.066786))
    (IOPATH B2 Y (0.000000:0.000000:0.000000))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.154759:0.154759:0.154759) (0.081736:0.081736:0.081736))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.137343:0.137343:0.137343) (0.081172:0.081172:0.081172))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.120036:0.120036:0.120036) (0.090490:0.090490:0.090490))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.124954:0.124954:0.124954) (0.066786:0.066786:0.066786))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.107265:0.107265:0.107265) (0.066373:0.066373:0.066373))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.089664:0.089664:0.089664) (0.066041:0.066041:0.066041))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.069312:0.069312:0.069312) (0.048883:0.048883:0.048883))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE inst10)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.222266:0.222266:0.222266) (0.117701:0.117701:0.117701))
    (IOPATH TE Z (0.210889:0.218848:0.218848) (0.123203:0.138735:0.138735) (0.003671:0.003368:0.003368) (0.210889:0.218848:0.218848) (0.058931:0.066453:0.066453) (0.123203:0.138735:0.138735))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.069260:0.069260:0.069260) (0.049093:0.049093:0.049093))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.041710:0.091030:0.091030) (0.025373:0.080681:0.080681))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.149332:0.149332:0.149332) (0.096324:0.096324:0.096324))
    (IOPATH A2 Y (0.000000:0.000000:0.000000))
    (IOPATH B1 Y (0.119062:0.119062:0.119062) (0.071485:0.071485:0.071485))
    (IOPATH B2 Y (0.000000:0.000000:0.000000))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.149332:0.149332:0.149332) (0.087322:0.087322:0.087322))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.132044:0.132044:0.132044) (0.086739:0.086739:0.086739))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.114182:0.114182:0.114182) (0.096324:0.096324:0.096324))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.119062:0.119062:0.119062) (0.071485:0.071485:0.071485))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.101590:0.101590:0.101590) (0.071049:0.071049:0.071049))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.083874:0.083874:0.083874) (0.070653:0.070653:0.070653))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.154759:0.154759:0.154759) (0.090490:0.090490:0.090490))
    (IOPATH A2 Y (0.000000:0.000000:0.000000))
    (IOPATH B1 Y (0.119062:0.119062:0.119062) (0.071485:0.071485:0.071485))
    (IOPATH B2 Y (0.000000:0.000000:0.000000))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.154759:0.154759:0.154759) (0.081736:0.081736:0.081736))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.137343:0.137343:0.137343) (0.081172:0.081172:0.081172))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.120036:0.120036:0.120036) (0.090490:0.090490:0.090490))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.119062:0.119062:0.119062) (0.071485:0.071485:0.071485))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.101590:0.101590:0.101590) (0.071049:0.071049:0.071049))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.083874:0.083874:0.083874) (0.070653:0.070653:0.070653))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.149332:0.149332:0.149332) (0.096324:0.096324:0.096324))
    (IOPATH A2 Y (0.000000:0.000000:0.000000))
    (IOPATH B1 Y (0.124954:0.124954:0.124954) (0.066786:0.066786:0.066786))
    (IOPATH B2 Y (0.000000:0.000000:0.000000))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.149332:0.149332:0.149332) (0.087322:0.087322:0.087322))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.132044:0.132044:0.132044) (0.086739:0.086739:0.086739))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.114182:0.114182:0.114182) (0.096324:0.096324:0.096324))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.000000:0.000000:0.000000))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.124954:0.124954:0.124954) (0.066786:0.066786:0.066786))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.107265:0.107265:0.107265) (0.066373:0.066373:0.066373))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.089664:0.089664:0.089664) (0.066041:0.066041:0.066041))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.000000:0.000000:0.000000))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE inst7)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.222266:0.222266:0.222266) (0.117701:0.117701:0.117701))
    (IOPATH TE Z (0.210889:0.218804:0.218804) (0.123203:0.138644:0.138644) (0.003671:0.003339:0.003339) (0.210889:0.218804:0.218804) (0.058931:0.067199:0.067199) (0.123203:0.138644:0.138644))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE inst8)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.222266:0.222266:0.222266) (0.117701:0.117701:0.117701))
    (IOPATH TE Z (0.210402:0.218848:0.218848) (0.122268:0.138735:0.138735) (0.003639:0.003368:0.003368) (0.210402:0.218848:0.218848) (0.059715:0.066453:0.066453) (0.122268:0.138735:0.138735))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE inst9)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.222266:0.222266:0.222266) (0.117701:0.117701:0.117701))
    (IOPATH TE Z (0.210402:0.218767:0.218767) (0.122268:0.138567:0.138567) (0.003639:0.003339:0.003339) (0.210402:0.218767:0.218767) (0.059715:0.067199:0.067199) (0.122268:0.138567:0.138567))
   )
  )
 )
)
