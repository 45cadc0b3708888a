# Template check case: a statement that LEF does not know, inside a PORT.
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
        BOX 0.000 -0.220 13.440 0.220 ;
    END
  END VSS
END mcml_buf
END LIBRARY
