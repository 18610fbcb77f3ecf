# tests/cases/interp — Liberty for the interpolation checks of tests/test_sta.py

| file | what |
| --- | --- |
| synth_dfxtp_variables_swapped.lib | tests/cases/sta/synth_dfxtp.lib with each table template's two variables the other way round (variable_1 total_output_net_capacitance or constrained_pin_transition, variable_2 the input or related pin's transition), the indices swapped to match and every 3x3 values table transposed: the same tables, read by the variables' names.  test_template_variables_name_the_axes expects synth_dfxtp.lib's values at the same points from it. |
