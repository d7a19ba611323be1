/* A Liberty header with a syntax error (an unclosed group and a missing ';'): piecegrid must refuse it by name. */
library ("broken") {
    delay_model : "table_lookup";
    time_unit : "1ns"
    operating_conditions ("tt") {
        voltage : 1.8;
    cell ("x") {
    }
