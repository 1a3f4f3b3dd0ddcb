# CORNER TABLE MEASUREMENTS
add_executable(fits_tests fits_test.cpp)
target_link_libraries(fits_tests PRIVATE sokmeasure)

foreach(name pump hold port pfd filter corner)
    add_test(NAME measure.fits.${name} COMMAND fits_tests ${name})
endforeach()

set(fits_cases ${PROJECT_SOURCE_DIR}/tests/cases/fits)
set(port_window --voltage "v(vctrl)" --current "i(vctrl)" --from 1e-10 --step 2e-10 --settle 1e-10)
set(pfd_edges --up "v(upb)" --up-low --down "v(dn)" --level 0.9 --from 0)

tool_case(pump 0 "^# vcp_v up_a down_a\n0.4 0.0002 0.000199\n1.4 0.000198 0.0002\n$" pump
          --up ${fits_cases}/pump_up.txt --down ${fits_cases}/pump_down.txt)
tool_case(pump_swapped 2 "the up run does not source current at 0.4 V" pump --up ${fits_cases}/pump_down.txt
          --down ${fits_cases}/pump_up.txt)
tool_case(pump_missing_file 2 "cannot open" pump --up ${fits_cases}/absent.txt --down ${fits_cases}/pump_down.txt)
tool_case(pump_missing_column 2 "no column current_a" pump --up ${fits_cases}/pump_no_current.txt
          --down ${fits_cases}/pump_down.txt)
tool_case(pump_bad_number 2 "line 3: bad number 1.98e-4x" pump --up ${fits_cases}/pump_bad_number.txt
          --down ${fits_cases}/pump_down.txt)

tool_case(hold 0 "^hold_ohm = 40000\n$" hold ${fits_cases}/hold.txt)
tool_case(hold_missing_file 2 "cannot open" hold ${fits_cases}/absent.txt)
tool_case(hold_header_only 2 "no data rows" hold ${fits_cases}/hold_header_only.txt)

tool_case(port_missing_file 2 "cannot open" port ${fits_cases}/absent.txt ${port_window})
tool_case(port_missing_column 2 "no column i\\(vctrl\\)" port ${cases}/run.txt ${port_window})

tool_case(pfd_missing_file 2 "cannot open" pfd ${fits_cases}/absent.txt ${pfd_edges})
tool_case(pfd_missing_column 2 "no column v\\(upb\\)" pfd ${cases}/run.txt ${pfd_edges})

tool_case(filter_missing_file 2 "cannot open" filter ${fits_cases}/absent.txt)
tool_case(filter_missing_column 2 "no column vctrl_im" filter ${fits_cases}/filter_no_vctrl.txt)
tool_case(filter_short_row 2 "line 3: 5 fields where the header has 6" filter ${fits_cases}/filter_short_row.txt)

tool_case(corner_missing_folder 2 "cannot open .*/tuning.txt" corner ${fits_cases}/absent)
