# Two macros for the LEF reader's tests: one with a garbled SIZE, one with none.
MACRO cells_case_garbled
  CLASS CORE ;
  SIZE 2.300 BY ;
END cells_case_garbled
MACRO cells_case_sizeless
  CLASS CORE ;
END cells_case_sizeless
MACRO cells_case_good
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END cells_case_good
END LIBRARY
