// chargesheet inputs sha256 4518dfeeafccbf4e31ec7a5ccade5fa865c876e29f789dcb2270940cfd930760
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sample_chain")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet consume/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.6:1.6:1.6)
 (PROCESS "ss")
 (TEMPERATURE 100.0:100.0:100.0)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sample_chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s2_b inst1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s2_c inst1/C (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_a2 inst0/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b1 inst0/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b2 inst0/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s4_te u4/TE (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/Y u4/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y inst0/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u1/Y inst1/B (0.000000:0.000000:0.000000))
    (INTERCONNECT u4/Z y (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.182614:0.182614:0.182614) (0.126019:0.126019:0.126019))
    (IOPATH A2 Y (0.195536:0.195536:0.195536) (0.130517:0.130517:0.130517))
    (IOPATH B1 Y (0.141793:0.141793:0.141793) (0.086893:0.086893:0.086893))
    (IOPATH B2 Y (0.179541:0.179904:0.179904) (0.099113:0.104628:0.104628))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.182614:0.182614:0.182614) (0.111733:0.111733:0.111733))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.160550:0.160550:0.160550) (0.111038:0.111038:0.111038))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.140200:0.140200:0.140200) (0.126019:0.126019:0.126019))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.195536:0.195536:0.195536) (0.116093:0.116093:0.116093))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.180040:0.180040:0.180040) (0.115254:0.115254:0.115254))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.152662:0.152662:0.152662) (0.130517:0.130517:0.130517))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.141793:0.141793:0.141793) (0.086893:0.086893:0.086893))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.119485:0.119485:0.119485) (0.086386:0.086386:0.086386))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.099581:0.099581:0.099581) (0.085931:0.085931:0.085931))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.179541:0.179904:0.179904) (0.099113:0.104628:0.104628))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.162842:0.163187:0.163187) (0.098740:0.104255:0.104255))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.134544:0.134878:0.134878) (0.098123:0.103565:0.103565))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.078381:0.078381:0.078381) (0.112947:0.112947:0.112947))
    (IOPATH B Y (0.081903:0.081903:0.081903) (0.131701:0.131701:0.131701))
    (IOPATH C Y (0.095484:0.095484:0.095484) (0.136245:0.136245:0.136245))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.064667:0.064667:0.064667) (0.054305:0.054305:0.054305))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE u4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.181603:0.196590:0.196590) (0.135683:0.157887:0.157887))
    (IOPATH TE Z (0.161824:0.161824:0.161824) (0.089361:0.089361:0.089361) (0.004166:0.004166:0.004166) (0.161824:0.161824:0.161824) (0.072547:0.072547:0.072547) (0.089361:0.089361:0.089361))
   )
  )
 )
)
