# Template check case: a pin name where the RECT expects a number.
VERSION 5.7 ;
MACRO mcml_buf
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 VDD 0.220 ;
    END
  END VSS
END mcml_buf
END LIBRARY
