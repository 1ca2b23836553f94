VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE redly_sc7_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END redly_sc7_site

MACRO redly_sc7__inv_1
  CLASS CORE ;
  FOREIGN redly_sc7__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN A
    ANTENNAGATEAREA 0.1965 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.945 0.425 1.275 ;
    END
  END A
  PIN Y
    ANTENNADIFFAREA 0.3471 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.445 0.775 2.005 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 1.570 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.175 0.000 0.345 0.545 ;
      RECT 0.175 1.495 0.345 2.380 ;
      RECT 0.605 0.445 0.775 0.775 ;
      RECT 0.605 1.335 0.775 2.005 ;
  END
END redly_sc7__inv_1

MACRO redly_sc7__inv_2
  CLASS CORE ;
  FOREIGN redly_sc7__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN A
    ANTENNAGATEAREA 0.3930 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.945 0.425 1.275 ;
    END
  END A
  PIN Y
    ANTENNADIFFAREA 0.3668 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.445 0.775 2.005 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 1.570 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 2.295 1.380 2.465 ;
      RECT 0.175 0.000 0.345 0.545 ;
      RECT 0.175 1.495 0.345 2.380 ;
      RECT 0.605 0.445 0.775 0.775 ;
      RECT 0.605 1.335 0.775 2.005 ;
      RECT 1.035 0.000 1.205 0.545 ;
      RECT 1.035 1.495 1.205 2.380 ;
  END
END redly_sc7__inv_2

MACRO redly_sc7__inv_4
  CLASS CORE ;
  FOREIGN redly_sc7__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN A
    ANTENNAGATEAREA 0.7860 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.945 0.425 1.275 ;
    END
  END A
  PIN Y
    ANTENNADIFFAREA 0.7336 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.445 0.775 2.005 ;
        RECT 1.465 0.445 1.635 2.005 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.490 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.295 2.300 2.465 ;
      RECT 0.175 0.000 0.345 0.545 ;
      RECT 0.175 1.495 0.345 2.380 ;
      RECT 0.605 0.445 0.775 0.775 ;
      RECT 0.605 0.945 1.635 1.115 ;
      RECT 0.605 1.335 0.775 2.005 ;
      RECT 1.035 0.000 1.205 0.545 ;
      RECT 1.035 1.495 1.205 2.380 ;
      RECT 1.465 0.445 1.635 0.775 ;
      RECT 1.465 1.335 1.635 2.005 ;
      RECT 1.895 0.000 2.065 0.545 ;
      RECT 1.895 1.495 2.065 2.380 ;
  END
END redly_sc7__inv_4

MACRO redly_sc7__inv_8
  CLASS CORE ;
  FOREIGN redly_sc7__inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN A
    ANTENNAGATEAREA 1.5720 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.945 0.425 1.275 ;
    END
  END A
  PIN Y
    ANTENNADIFFAREA 1.4672 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.445 0.775 2.005 ;
        RECT 1.465 0.445 1.635 2.005 ;
        RECT 2.325 0.445 2.495 2.005 ;
        RECT 3.185 0.445 3.355 2.005 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 4.330 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 4.140 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 2.295 4.140 2.465 ;
      RECT 0.175 0.000 0.345 0.545 ;
      RECT 0.175 1.495 0.345 2.380 ;
      RECT 0.605 0.445 0.775 0.775 ;
      RECT 0.605 0.945 3.355 1.115 ;
      RECT 0.605 1.335 0.775 2.005 ;
      RECT 1.035 0.000 1.205 0.545 ;
      RECT 1.035 1.495 1.205 2.380 ;
      RECT 1.465 0.445 1.635 0.775 ;
      RECT 1.465 1.335 1.635 2.005 ;
      RECT 1.895 0.000 2.065 0.545 ;
      RECT 1.895 1.495 2.065 2.380 ;
      RECT 2.325 0.445 2.495 0.775 ;
      RECT 2.325 1.335 2.495 2.005 ;
      RECT 2.755 0.000 2.925 0.545 ;
      RECT 2.755 1.495 2.925 2.380 ;
      RECT 3.185 0.445 3.355 0.775 ;
      RECT 3.185 1.335 3.355 2.005 ;
      RECT 3.615 0.000 3.785 0.545 ;
      RECT 3.615 1.495 3.785 2.380 ;
  END
END redly_sc7__inv_8

MACRO redly_sc7__buf_2
  CLASS CORE ;
  FOREIGN redly_sc7__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN A
    ANTENNAGATEAREA 0.3930 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.945 0.425 1.275 ;
    END
  END A
  PIN X
    ANTENNADIFFAREA 0.3668 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.465 0.365 1.760 0.695 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.490 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.295 2.300 2.465 ;
      RECT 0.175 0.000 0.345 0.545 ;
      RECT 0.175 1.495 0.345 2.380 ;
      RECT 0.605 0.445 0.775 0.775 ;
      RECT 0.605 0.445 0.775 2.005 ;
      RECT 0.605 0.945 1.420 1.115 ;
      RECT 0.605 1.335 0.775 2.005 ;
      RECT 1.035 0.000 1.205 0.545 ;
      RECT 1.035 1.495 1.205 2.380 ;
      RECT 1.250 0.865 1.420 1.195 ;
      RECT 1.465 0.365 1.635 0.695 ;
      RECT 1.465 1.365 1.635 2.035 ;
      RECT 1.465 1.365 1.760 2.035 ;
      RECT 1.590 0.365 1.760 2.035 ;
      RECT 1.930 0.000 2.100 0.545 ;
      RECT 1.930 1.495 2.100 2.380 ;
  END
END redly_sc7__buf_2

MACRO redly_sc7__buf_4
  CLASS CORE ;
  FOREIGN redly_sc7__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN A
    ANTENNAGATEAREA 0.3930 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.945 0.425 1.275 ;
    END
  END A
  PIN X
    ANTENNADIFFAREA 0.7336 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.465 0.365 1.760 0.695 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 3.410 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.220 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 2.295 3.220 2.465 ;
      RECT 0.175 0.000 0.345 0.545 ;
      RECT 0.175 1.495 0.345 2.380 ;
      RECT 0.605 0.445 0.775 0.775 ;
      RECT 0.605 0.445 0.775 2.005 ;
      RECT 0.605 0.945 1.420 1.115 ;
      RECT 0.605 1.335 0.775 2.005 ;
      RECT 1.035 0.000 1.205 0.545 ;
      RECT 1.035 1.495 1.205 2.380 ;
      RECT 1.250 0.865 1.420 1.195 ;
      RECT 1.465 0.365 1.635 0.695 ;
      RECT 1.465 1.365 1.635 2.035 ;
      RECT 1.465 1.365 1.760 2.035 ;
      RECT 1.590 0.365 1.760 2.035 ;
      RECT 1.590 0.945 2.530 1.115 ;
      RECT 1.930 0.000 2.100 0.545 ;
      RECT 1.930 1.495 2.100 2.380 ;
      RECT 2.360 0.445 2.530 0.775 ;
      RECT 2.360 0.445 2.530 2.005 ;
      RECT 2.360 1.335 2.530 2.005 ;
      RECT 2.790 0.000 2.960 0.545 ;
      RECT 2.790 1.495 2.960 2.380 ;
  END
END redly_sc7__buf_4

MACRO redly_sc7__tiehi_1
  CLASS CORE TIEHIGH ;
  FOREIGN redly_sc7__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN HI
    ANTENNADIFFAREA 0.8848 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.945 0.775 2.005 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 4.330 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 4.140 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 2.295 4.140 2.465 ;
      RECT 0.095 0.945 0.425 1.115 ;
      RECT 0.175 0.345 0.345 0.675 ;
      RECT 0.175 0.345 0.345 1.115 ;
      RECT 0.175 1.495 0.345 2.380 ;
      RECT 0.605 0.000 0.775 0.545 ;
      RECT 0.605 0.945 3.355 1.115 ;
      RECT 0.605 1.335 0.775 2.005 ;
      RECT 1.035 1.495 1.205 2.380 ;
      RECT 1.465 0.945 1.635 2.005 ;
      RECT 1.465 1.335 1.635 2.005 ;
      RECT 1.895 1.495 2.065 2.380 ;
      RECT 2.325 0.945 2.495 2.005 ;
      RECT 2.325 1.335 2.495 2.005 ;
      RECT 2.755 1.495 2.925 2.380 ;
      RECT 3.185 0.945 3.355 2.005 ;
      RECT 3.185 1.335 3.355 2.005 ;
      RECT 3.615 1.495 3.785 2.380 ;
  END
END redly_sc7__tiehi_1

MACRO redly_sc7__tielo_1
  CLASS CORE TIELOW ;
  FOREIGN redly_sc7__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN LO
    ANTENNADIFFAREA 0.2912 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.445 0.775 1.115 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.490 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.295 2.300 2.465 ;
      RECT 0.095 0.945 0.425 1.115 ;
      RECT 0.175 0.000 0.345 0.545 ;
      RECT 0.175 0.945 0.345 2.035 ;
      RECT 0.175 1.705 0.345 2.035 ;
      RECT 0.605 0.445 0.775 0.775 ;
      RECT 0.605 0.945 1.635 1.115 ;
      RECT 0.605 1.835 0.775 2.380 ;
      RECT 1.035 0.000 1.205 0.545 ;
      RECT 1.465 0.445 1.635 0.775 ;
      RECT 1.465 0.445 1.635 1.115 ;
      RECT 1.895 0.000 2.065 0.545 ;
  END
END redly_sc7__tielo_1

MACRO redly_sc7__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN redly_sc7__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 2.295 0.460 2.465 ;
      RECT 0.145 0.000 0.315 0.505 ;
      RECT 0.145 1.830 0.315 2.380 ;
  END
END redly_sc7__tap_1

MACRO redly_sc7__fill_1
  CLASS CORE SPACER ;
  FOREIGN redly_sc7__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 0.650 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 2.295 0.460 2.465 ;
  END
END redly_sc7__fill_1

MACRO redly_sc7__fill_2
  CLASS CORE SPACER ;
  FOREIGN redly_sc7__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 1.110 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 2.295 0.920 2.465 ;
  END
END redly_sc7__fill_2

MACRO redly_sc7__fill_4
  CLASS CORE SPACER ;
  FOREIGN redly_sc7__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.030 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
  END
END redly_sc7__fill_4

MACRO redly_sc7__decap_4
  CLASS CORE SPACER ;
  FOREIGN redly_sc7__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.030 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 2.295 1.840 2.465 ;
      RECT 0.175 0.000 0.345 1.195 ;
      RECT 0.175 0.000 0.555 0.545 ;
      RECT 0.175 0.865 0.345 1.195 ;
      RECT 0.175 1.495 0.345 2.380 ;
      RECT 0.385 0.000 0.555 0.545 ;
      RECT 1.285 1.495 1.455 2.380 ;
      RECT 1.285 1.495 1.665 2.380 ;
      RECT 1.495 0.000 1.665 0.545 ;
      RECT 1.495 0.865 1.665 1.195 ;
      RECT 1.495 0.865 1.665 2.380 ;
  END
END redly_sc7__decap_4

MACRO redly_sc7__decap_8
  CLASS CORE SPACER ;
  FOREIGN redly_sc7__decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE redly_sc7_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.130 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 3.870 2.380 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 2.295 3.680 2.465 ;
      RECT 0.175 0.000 0.345 1.195 ;
      RECT 0.175 0.000 0.555 0.545 ;
      RECT 0.175 0.865 0.345 1.195 ;
      RECT 0.175 1.495 0.345 2.380 ;
      RECT 0.385 0.000 0.555 0.545 ;
      RECT 3.125 1.495 3.295 2.380 ;
      RECT 3.125 1.495 3.505 2.380 ;
      RECT 3.335 0.000 3.505 0.545 ;
      RECT 3.335 0.865 3.505 1.195 ;
      RECT 3.335 0.865 3.505 2.380 ;
  END
END redly_sc7__decap_8

END LIBRARY
