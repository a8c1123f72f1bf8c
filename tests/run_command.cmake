# Runs PROGRAM with ARGUMENTS (separated by |), then checks its exit code, that
# EXPECT_TEXT (a regular expression) is in its output and, if given, that
# OUTPUT_FILE holds FILE_TEXT.
string(REPLACE "|" ";" arguments "${ARGUMENTS}")
if(OUTPUT_FILE)
  file(REMOVE "${OUTPUT_FILE}")
endif()

execute_process(COMMAND ${PROGRAM} ${arguments}
                RESULT_VARIABLE exit_code OUTPUT_VARIABLE output ERROR_VARIABLE errors)
message("exit ${exit_code}\n${output}${errors}")

if(NOT "${exit_code}" STREQUAL "${EXPECT_EXIT}")
  message(FATAL_ERROR "expected exit ${EXPECT_EXIT}, got ${exit_code}")
endif()

string(REPLACE "\\n" "\n" expected "${EXPECT_TEXT}")
if(NOT "${output}${errors}" MATCHES "${expected}")
  message(FATAL_ERROR "output does not contain: ${expected}")
endif()

if(OUTPUT_FILE)
  file(READ "${OUTPUT_FILE}" written)
  string(REPLACE "\\n" "\n" expected "${FILE_TEXT}")
  if(NOT "${written}" MATCHES "${expected}")
    message(FATAL_ERROR "${OUTPUT_FILE} does not contain: ${expected}")
  endif()
endif()
