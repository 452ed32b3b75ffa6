# hoglet layout --kit sky130 --sizing build/sky130/sizing.json; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO chargepump
  CLASS BLOCK ;
  FOREIGN chargepump 0 0 ;
  ORIGIN 0.000 57.190 ;
  SIZE 100.190 BY 57.190 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 12.455 -1.000 12.855 0.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 29.535 -1.000 29.935 0.000 ;
    END
  END VSS
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 50.385 -1.000 50.785 0.000 ;
    END
  END IBIAS
  PIN UP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 21.840 -1.000 22.240 0.000 ;
    END
  END UP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 31.680 -1.000 32.080 0.000 ;
    END
  END DN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 41.045 -1.000 41.445 0.000 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      RECT 0.000 -57.190 100.190 0.000 ;
    LAYER met1 ;
      RECT 0.000 -57.190 100.190 0.000 ;
    LAYER met2 ;
      RECT 0.000 -57.190 100.190 0.000 ;
    LAYER met3 ;
      RECT 0.000 -57.190 100.190 0.000 ;
    LAYER met4 ;
      RECT 0.000 -57.190 100.190 -1.000 ;
  END
END chargepump

END LIBRARY
