// chargesheet inputs sha256 311cb9d7014bc8ce0b4ad0c74c11761fdb308d846c6373d786bf4e56bfeedede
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
    (INTERCONNECT s3_a2 inst1/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b1 inst1/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b2 inst1/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s4_a1 inst0/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s4_s inst0/S (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/X y (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y inst0/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst2/Y inst1/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u1/Y inst2/B (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_mux2g_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.117265:0.125712:0.125712) (0.124804:0.134068:0.134068))
    (IOPATH A1 X (0.113946:0.113946:0.113946) (0.135814:0.135814:0.135814))
    (IOPATH S X (0.161441:0.161441:0.161441) (0.172470:0.172470:0.172470))
    (COND A1 & !S
     (IOPATH A0 X (0.117265:0.125712:0.125712) (0.124787:0.134050:0.134050))
    )
    (COND !A1 & !S
     (IOPATH A0 X (0.117255:0.125702:0.125702) (0.124804:0.134068:0.134068))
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
    (IOPATH A2 Y (0.123150:0.124302:0.124302) (0.056301:0.059264:0.059264))
    (IOPATH B1 Y (0.092365:0.092365:0.092365) (0.039101:0.039101:0.039101))
    (IOPATH B2 Y (0.100684:0.100684:0.100684) (0.040800:0.040800:0.040800))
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
     (IOPATH A2 Y (0.123150:0.124302:0.124302) (0.050288:0.053089:0.053089))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.113178:0.114250:0.114250) (0.049637:0.052420:0.052420))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.097603:0.098813:0.098813) (0.056301:0.059264:0.059264))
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
     (IOPATH B2 Y (0.100684:0.100684:0.100684) (0.040800:0.040800:0.040800))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.090867:0.090867:0.090867) (0.040542:0.040542:0.040542))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.073985:0.073985:0.073985) (0.040214:0.040214:0.040214))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.057688:0.057688:0.057688) (0.051162:0.051162:0.051162))
    (IOPATH B Y (0.054956:0.054956:0.054956) (0.053937:0.053937:0.053937))
    (IOPATH C Y (0.072650:0.072650:0.072650) (0.056377:0.056377:0.056377))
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
