// chargesheet inputs sha256 10eebcff91f66cef89946c36be2385d28df955bad876db3766d1187fdf5368b0
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "shift")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet write/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.8:1.8:1.8)
 (PROCESS "tt")
 (TEMPERATURE 25.0:25.0:25.0)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "shift")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT e u_en/A (0.000000:0.000000:0.000000))
    (INTERCONNECT f inst0/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT f inst2/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT f inst4/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT a inst2/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT b inst0/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT b inst2/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT c inst0/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT c inst4/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT d inst4/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/Y inst1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/Y inst6/C (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y y2 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst2/Y inst3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst2/Y inst6/B (0.000000:0.000000:0.000000))
    (INTERCONNECT inst3/Y y1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst4/Y inst5/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst4/Y inst6/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst5/Y y3 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst6/Y y4 (0.000000:0.000000:0.000000))
    (INTERCONNECT u_en/Y inst0/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u_en/Y inst2/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u_en/Y inst4/B2 (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.158970:0.179872:0.179872) (0.083088:0.092059:0.092059))
    (IOPATH A2 Y (0.166926:0.186442:0.186442) (0.087302:0.096268:0.096268))
    (IOPATH B1 Y (0.126773:0.147748:0.147748) (0.061125:0.069717:0.069717))
    (IOPATH B2 Y (0.124754:0.144580:0.144580) (0.057798:0.067185:0.067185))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.062448:0.073282:0.073282) (0.066293:0.071856:0.071856))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.158939:0.179055:0.179055) (0.081006:0.092268:0.092268))
    (IOPATH A2 Y (0.154511:0.173629:0.173629) (0.077564:0.089602:0.089602))
    (IOPATH B1 Y (0.126741:0.146928:0.146928) (0.059161:0.069918:0.069918))
    (IOPATH B2 Y (0.134725:0.153591:0.153591) (0.063479:0.074311:0.074311))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.061487:0.073455:0.073455) (0.066286:0.071674:0.071674))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.157152:0.175704:0.175704) (0.080384:0.091538:0.091538))
    (IOPATH A2 Y (0.165229:0.182551:0.182551) (0.084601:0.095748:0.095748))
    (IOPATH B1 Y (0.124948:0.143565:0.143565) (0.058575:0.069217:0.069217))
    (IOPATH B2 Y (0.123057:0.140689:0.140689) (0.055239:0.066688:0.066688))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.061200:0.073057:0.073057) (0.065860:0.070928:0.070928))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.071244:0.083015:0.083015) (0.110366:0.119080:0.119080))
    (IOPATH B Y (0.079956:0.091959:0.091959) (0.117979:0.125952:0.125952))
    (IOPATH C Y (0.086347:0.097316:0.097316) (0.116670:0.123093:0.123093))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_8")
  (INSTANCE u_en)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.036471:0.039877:0.039877) (0.027216:0.028924:0.028924))
   )
  )
 )
)
