# PUMP, FILTER AND EDGE NOISE
add_executable(loopnoise_tests loopnoise_test.cpp)
target_link_libraries(loopnoise_tests PRIVATE sokmeasure)

foreach(name pump sampled density capacitance slope band edges)
    add_test(NAME measure.loopnoise.${name} COMMAND loopnoise_tests ${name})
endforeach()

set(noise_cases ${PROJECT_SOURCE_DIR}/tests/cases/loopnoise)
set(pump_band --column inoise_spectrum --from 1e4 --to 1e7)

tool_case(pumpnoise 0 "^pump_noise_a2_hz = (4|3\\.9999|4\\.0000)[0-9]*e-21\npump_flicker_corner_hz = (1000000|999999\\.|1000000\\.)[0-9]*\nfit_error_pct = [0-9.e-]+\n$"
          pumpnoise ${noise_cases}/pump.txt ${pump_band})
tool_case(pumpnoise_missing_file 2 "cannot open" pumpnoise ${noise_cases}/absent.txt ${pump_band})
tool_case(pumpnoise_missing_column 2 "no column inoise in" pumpnoise ${noise_cases}/pump.txt --column inoise
          --from 1e4 --to 1e7)
tool_case(pumpnoise_bad_number 2 "line 6: bad number 1.2634q85881e-09" pumpnoise ${noise_cases}/pump_bad_number.txt
          ${pump_band})
tool_case(pumpnoise_short_row 2 "line 4: 2 fields where the header has 3" pumpnoise ${noise_cases}/pump_short_row.txt
          ${pump_band})
tool_case(pumpnoise_outside 2 "not the band 100 to 1e\\+07 Hz" pumpnoise ${noise_cases}/pump.txt
          --column inoise_spectrum --from 100 --to 1e7)

tool_case(pumpnoise_on_alone 2 "give --on and --fref together" pumpnoise ${noise_cases}/pump.txt ${pump_band}
          --on 2e-10)

tool_case(density_too_sparse 2 "20 points a decade needed" density ${noise_cases}/pump.txt --column onoise_spectrum
          --from 1e3 --to 1e9 --per-decade 20)
tool_case(density_missing_file 2 "cannot open" density ${noise_cases}/absent.txt --column onoise_spectrum
          --from 1e3 --to 1e9 --per-decade 20)

set(edge_window --vdd 1.8 --from 0 --to 5e-10 --band-from 1e4 --band-to 1e9)
tool_case(edgenoise_bad_stage 2 "bad stage first,x,v\\(ref\\)" edgenoise ${cases}/run.txt ${edge_window}
          --stage "first,x,v(ref)")
tool_case(edgenoise_missing_noise 2 "cannot open .*absent.txt" edgenoise ${cases}/run.txt ${edge_window}
          --stage "first,${noise_cases}/absent.txt,v(ref),rising")
tool_case(edgenoise_no_stage 2 "--stage is required" edgenoise ${cases}/run.txt ${edge_window})
