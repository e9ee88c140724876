// chargesheet inputs sha256 f4c78f11100f491344f3909cd3f7d2de2334d30fa3423b8254a3080f440b9812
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
    (INTERCONNECT s2_b inst1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s2_c inst1/C (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_a2 inst0/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b1 inst0/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b2 inst0/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/Y y (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y inst0/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u1/Y inst1/B (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.142169:0.142169:0.142169) (0.065910:0.065910:0.065910))
    (IOPATH A2 Y (0.149207:0.149207:0.149207) (0.065740:0.065740:0.065740))
    (IOPATH B1 Y (0.117928:0.117928:0.117928) (0.050092:0.050092:0.050092))
    (IOPATH B2 Y (0.121318:0.122605:0.122605) (0.051486:0.054105:0.054105))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.142169:0.142169:0.142169) (0.060076:0.060076:0.060076))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.127288:0.127288:0.127288) (0.059497:0.059497:0.059497))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.111311:0.111311:0.111311) (0.065910:0.065910:0.065910))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.149207:0.149207:0.149207) (0.060029:0.060029:0.060029))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.140652:0.140652:0.140652) (0.059386:0.059386:0.059386))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.119612:0.119612:0.119612) (0.065740:0.065740:0.065740))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.117928:0.117928:0.117928) (0.050092:0.050092:0.050092))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.102985:0.102985:0.102985) (0.049668:0.049668:0.049668))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.086224:0.086224:0.086224) (0.049411:0.049411:0.049411))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.121318:0.122605:0.122605) (0.051486:0.054105:0.054105))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.113333:0.114600:0.114600) (0.051206:0.053817:0.053817))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.090047:0.091319:0.091319) (0.050887:0.053459:0.053459))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst1)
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
