# runs PROGRAM with ARGS ('|' between arguments), then txmeas settle on WAVE when it is given
string(REPLACE "|" ";" arguments "${ARGS}")
execute_process(COMMAND ${PROGRAM} ${arguments} RESULT_VARIABLE status OUTPUT_VARIABLE out ERROR_VARIABLE err)
message("${out}${err}")

if(WAVE AND status EQUAL 0)
  execute_process(COMMAND ${TXMEAS} settle ${WAVE} "v(ref)" "v(fb)" "v(up)"
                  RESULT_VARIABLE status OUTPUT_VARIABLE out ERROR_VARIABLE err)
  message("${out}${err}")
endif()

if(EXPECT STREQUAL "fail")
  if(status EQUAL 0 OR NOT err MATCHES "${MATCH}")
    message(FATAL_ERROR "expected a failure matching '${MATCH}', exit status ${status}")
  endif()
elseif(NOT status EQUAL 0 OR NOT out MATCHES "${MATCH}")
  message(FATAL_ERROR "expected output matching '${MATCH}', exit status ${status}")
endif()
