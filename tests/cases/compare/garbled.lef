VERSION 5.8 ;
MACRO other_cell
  SIZE 1.00 BY 3.78 ;
END other_cell
MACRO sg13g2_dfrbpq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 12,96 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_dfrbpq_1
END LIBRARY
